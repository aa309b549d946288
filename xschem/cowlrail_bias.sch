v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowlrail_bias: weak-inversion beta multiplier (constant gm) with self-cascode PMOS mirrors} -300 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -280 -800 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -280 -780 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -280 -760 0 0 {name=p3 lab=RANGE}
C {devices/opin.sym} -280 -740 0 0 {name=p4 lab=IBEA}
C {devices/opin.sym} -280 -720 0 0 {name=p5 lab=IBAUX}
C {devices/opin.sym} -280 -680 0 0 {name=p7 lab=RANGEB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=M3A
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l2 lab=m3_c}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l4 lab=VPG}
T {1 unit, diode: 0.5 uA in the resistor branch
self-cascode 1/4 over 4/4, 0.5 uA a unit: 0.6 %/V output slope, Vsg 1.48 V at ss -40 C} 110 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -450 0 0 {name=M3B
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l5 lab=m3_c}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l6 lab=VPG}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l8 lab=VPG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -600 0 0 {name=M4A
L=4
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l10 lab=m4_c}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l12 lab=VPG}
T {2 fingers: 1 uA into M1, the 2:1 ratio raises the ln term to ln 16} 810 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -450 0 0 {name=M4B
L=4
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l13 lab=m4_c}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l14 lab=VNG}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l15 lab=VIN}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l16 lab=VPG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -600 0 0 {name=M5A
L=4
W=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l18 lab=m5_c}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l19 lab=VIN}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l20 lab=VPG}
T {4 fingers: 2.0 uA into the error amplifier} 1510 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -450 0 0 {name=M5B
L=4
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l21 lab=m5_c}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l22 lab=IBEA}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l23 lab=VIN}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l24 lab=VPG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -600 0 0 {name=M6A
L=4
W=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l26 lab=m6_c}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l27 lab=VIN}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l28 lab=VPG}
T {4 fingers: 2.0 uA into the auxiliary amplifier} 2210 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -450 0 0 {name=M6B
L=4
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -480 0 1 {name=l29 lab=m6_c}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l30 lab=IBAUX}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l31 lab=VIN}
C {devices/lab_pin.sym} 2080 -450 0 0 {name=l32 lab=VPG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -600 0 0 {name=M7A
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l33 lab=VIN}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l34 lab=m7_c}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l35 lab=VIN}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l36 lab=VPG}
T {1 unit: 0.5 uA load of the RANGE inverter} 2910 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -450 0 0 {name=M7B
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -480 0 1 {name=l37 lab=m7_c}
C {devices/lab_pin.sym} 2820 -420 0 1 {name=l38 lab=RANGEB}
C {devices/lab_pin.sym} 2820 -450 0 1 {name=l39 lab=VIN}
C {devices/lab_pin.sym} 2780 -450 0 0 {name=l40 lab=VPG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=M1
L=2
W=50
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l41 lab=VNG}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l44 lab=VNG}
T {5 fingers of W/L 10/2, diode: weak inversion at 1 uA (Vgs 0.72 V at tt)} 110 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -150 0 0 {name=M2
L=2
W=400
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l45 lab=VPG}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l46 lab=NS}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l48 lab=VNG}
T {40 fingers of the M1 unit at half the current: K = 8
L 2 um holds DIBL to a 1.2 %/V drain slope} 810 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 30 0 0 {name=R1
W=0.69
L=455
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l49 lab=NS}
C {devices/lab_pin.sym} 720 60 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 700 30 0 0 {name=l51 lab=VSS}
T {W 0.69 um, L 455 um, 215 kOhm: 107 mV (n Vt ln 16) across it gives 0.5 uA at tt} 830 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -150 0 0 {name=M9
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l56 lab=RANGE}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l59 lab=VNG}
T {1 unit: 0.2 uA pull-down, an open RANGE selects 1.2 V} 2210 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -150 0 0 {name=M10
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l60 lab=RANGEB}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l63 lab=RANGE}
T {W/L 2/1: sinks 60 uA at RANGE 1.6 V, ss -40 C,
and leaks 17 nA at 0.4 V, ff 125 C, against the 0.5 uA of M7} 2910 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -700 0 0 {name=M11
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -730 0 1 {name=l64 lab=VIN}
C {devices/lab_pin.sym} 3620 -670 0 1 {name=l65 lab=su1}
C {devices/lab_pin.sym} 3620 -700 0 1 {name=l66 lab=VIN}
C {devices/lab_pin.sym} 3580 -700 0 0 {name=l67 lab=OFF}
T {ten 0.42/20 in series, the first gated by OFF: a 74 nA (ss, -40 C, 2.5 V) to 170 nA (ff, 125 C, 3.6 V) pull-up on X,
so the start-up draws little once the core runs} 3710 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -570 0 0 {name=M12
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l68 lab=su1}
C {devices/lab_pin.sym} 3620 -540 0 1 {name=l69 lab=su2}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l70 lab=VIN}
C {devices/lab_pin.sym} 3580 -570 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -440 0 0 {name=M13
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -470 0 1 {name=l72 lab=su2}
C {devices/lab_pin.sym} 3620 -410 0 1 {name=l73 lab=su3}
C {devices/lab_pin.sym} 3620 -440 0 1 {name=l74 lab=VIN}
C {devices/lab_pin.sym} 3580 -440 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -310 0 0 {name=M14
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -340 0 1 {name=l76 lab=su3}
C {devices/lab_pin.sym} 3620 -280 0 1 {name=l77 lab=su4}
C {devices/lab_pin.sym} 3620 -310 0 1 {name=l78 lab=VIN}
C {devices/lab_pin.sym} 3580 -310 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -180 0 0 {name=M15
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -210 0 1 {name=l80 lab=su4}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l81 lab=su5}
C {devices/lab_pin.sym} 3620 -180 0 1 {name=l82 lab=VIN}
C {devices/lab_pin.sym} 3580 -180 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -50 0 0 {name=M16
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -80 0 1 {name=l84 lab=su5}
C {devices/lab_pin.sym} 3620 -20 0 1 {name=l85 lab=su6}
C {devices/lab_pin.sym} 3620 -50 0 1 {name=l86 lab=VIN}
C {devices/lab_pin.sym} 3580 -50 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 80 0 0 {name=M17
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 50 0 1 {name=l88 lab=su6}
C {devices/lab_pin.sym} 3620 110 0 1 {name=l89 lab=su7}
C {devices/lab_pin.sym} 3620 80 0 1 {name=l90 lab=VIN}
C {devices/lab_pin.sym} 3580 80 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 210 0 0 {name=M18
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 180 0 1 {name=l92 lab=su7}
C {devices/lab_pin.sym} 3620 240 0 1 {name=l93 lab=su8}
C {devices/lab_pin.sym} 3620 210 0 1 {name=l94 lab=VIN}
C {devices/lab_pin.sym} 3580 210 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 340 0 0 {name=M19
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 310 0 1 {name=l96 lab=su8}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l97 lab=su9}
C {devices/lab_pin.sym} 3620 340 0 1 {name=l98 lab=VIN}
C {devices/lab_pin.sym} 3580 340 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 470 0 0 {name=M20
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 440 0 1 {name=l100 lab=su9}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l101 lab=X}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l102 lab=VIN}
C {devices/lab_pin.sym} 3580 470 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5000 -300 0 0 {name=M21
L=2
W=50
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 -330 0 1 {name=l104 lab=X}
C {devices/lab_pin.sym} 5020 -270 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 5020 -300 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 4980 -300 0 0 {name=l107 lab=VNG}
T {5 fingers of the M1 unit: sinks 1 uA once the core runs,
which holds X at a few mV against the stack} 5110 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5000 -50 0 0 {name=M22
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 -80 0 1 {name=l108 lab=VPG}
C {devices/lab_pin.sym} 5020 -20 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 5020 -50 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 4980 -50 0 0 {name=l111 lab=X}
T {W/L 0.42/2: pulls VPG low while X is high, so zero current is no solution,
and stays off (pA) once the core runs} 5110 -70 0 0 0.2 0.2 {}
C {devices/ipin.sym} -280 -700 0 0 {name=p6 lab=OFF}
C {devices/opin.sym} -280 -660 0 0 {name=p8 lab=IBSK}
T {SHUTDOWN: OFF high holds VNG and the start-up node X at VSS and VPG at VIN, so every mirror is off} 6000 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6000 -600 0 0 {name=MOI1
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W/L 1/1 inverter, no static current} 6090 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6020 -630 0 1 {name=MOI1d lab=VIN}
C {devices/lab_pin.sym} 6020 -570 0 1 {name=MOI1s lab=ON}
C {devices/lab_pin.sym} 5980 -600 0 0 {name=MOI1g lab=OFF}
C {devices/lab_pin.sym} 6020 -600 0 1 {name=MOI1b lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6000 -450 0 0 {name=MOI2
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W/L 1/1} 6090 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6020 -480 0 1 {name=MOI2d lab=ON}
C {devices/lab_pin.sym} 6020 -420 0 1 {name=MOI2s lab=VSS}
C {devices/lab_pin.sym} 5980 -450 0 0 {name=MOI2g lab=OFF}
C {devices/lab_pin.sym} 6020 -450 0 1 {name=MOI2b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7000 -600 0 0 {name=MOFF1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W/L 4/1: holds VPG at VIN against the M4 mirror leakage} 7090 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 -630 0 1 {name=MOFF1d lab=VIN}
C {devices/lab_pin.sym} 7020 -570 0 1 {name=MOFF1s lab=VPG}
C {devices/lab_pin.sym} 6980 -600 0 0 {name=MOFF1g lab=ON}
C {devices/lab_pin.sym} 7020 -600 0 1 {name=MOFF1b lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7000 -450 0 0 {name=MOFF2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W/L 4/1 on VNG} 7090 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 -480 0 1 {name=MOFF2d lab=VNG}
C {devices/lab_pin.sym} 7020 -420 0 1 {name=MOFF2s lab=VSS}
C {devices/lab_pin.sym} 6980 -450 0 0 {name=MOFF2g lab=OFF}
C {devices/lab_pin.sym} 7020 -450 0 1 {name=MOFF2b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7000 -300 0 0 {name=MOFF3
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W/L 1/1: X would float with its pull-up chain off} 7090 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 -330 0 1 {name=MOFF3d lab=X}
C {devices/lab_pin.sym} 7020 -270 0 1 {name=MOFF3s lab=VSS}
C {devices/lab_pin.sym} 6980 -300 0 0 {name=MOFF3g lab=OFF}
C {devices/lab_pin.sym} 7020 -300 0 1 {name=MOFF3b lab=VSS}
T {SINK BIAS} 8000 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8000 -450 0 0 {name=MSK
L=2
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {half the M1 finger: 100 nA for the output sink comparator} 8090 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8020 -480 0 1 {name=MSKd lab=IBSK}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7000 -150 0 0 {name=MOFF4
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W/L 1/1: a defined RANGEB, so the gates it drives draw nothing} 7090 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 -180 0 1 {name=MOFF4d lab=RANGEB}
C {devices/lab_pin.sym} 7020 -120 0 1 {name=MOFF4s lab=VSS}
C {devices/lab_pin.sym} 6980 -150 0 0 {name=MOFF4g lab=OFF}
C {devices/lab_pin.sym} 7020 -150 0 1 {name=MOFF4b lab=VSS}
C {devices/lab_pin.sym} 8020 -420 0 1 {name=MSKs lab=VSS}
C {devices/lab_pin.sym} 7980 -450 0 0 {name=MSKg lab=VNG}
C {devices/lab_pin.sym} 8020 -450 0 1 {name=MSKb lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8000 -250 0 0 {name=MST
L=2
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W/L 5/2 on VNG: 100 nA, the start-up hand-over delay} 8090 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8020 -280 0 1 {name=MSTd lab=IBST}
C {devices/lab_pin.sym} 8020 -220 0 1 {name=MSTs lab=VSS}
C {devices/lab_pin.sym} 7980 -250 0 0 {name=MSTg lab=VNG}
C {devices/lab_pin.sym} 8020 -250 0 1 {name=MSTb lab=VSS}
C {devices/opin.sym} -280 -640 0 0 {name=p9 lab=IBST}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8000 -50 0 0 {name=MSR
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W/L 0.42/4 on VNG: a few nA, the range-edge blanking delay} 8090 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8020 -80 0 1 {name=MSRd lab=IBRG}
C {devices/lab_pin.sym} 8020 -20 0 1 {name=MSRs lab=VSS}
C {devices/lab_pin.sym} 7980 -50 0 0 {name=MSRg lab=VNG}
C {devices/lab_pin.sym} 8020 -50 0 1 {name=MSRb lab=VSS}
C {devices/opin.sym} -280 -620 0 0 {name=p10 lab=IBRG}
