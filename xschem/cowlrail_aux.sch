v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowlrail_aux: telescopic cascode OTA, NMOS input pair, low-voltage cascode PMOS mirror} -260 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 -700 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -240 -680 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -660 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -240 -640 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -240 -620 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -240 -600 0 0 {name=p6 lab=IBIAS}
T {MIRROR AND CASCODES} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -460 0 0 {name=M3
L=2
W=160
nf=16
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
C {devices/lab_pin.sym} 20 -490 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l2 lab=D1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 lab=P1}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -460 0 0 {name=M4
L=2
W=160
nf=16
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
C {devices/lab_pin.sym} 320 -490 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l6 lab=D1}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l7 lab=P2}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l8 lab=VIN}
T {Mirror W/L 160/2: Vsg near 1.1 V at ss, -40 C, and a saturation
voltage below the 0.35 V that RP leaves across it. Gate area 320 um2 for flicker} 360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -320 0 0 {name=M3C
L=4
W=40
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
C {devices/lab_pin.sym} 20 -350 0 1 {name=l9 lab=P1}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l10 lab=VCP}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l11 lab=D1}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l12 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -320 0 0 {name=M4C
L=4
W=40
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
C {devices/lab_pin.sym} 320 -350 0 1 {name=l13 lab=P2}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l14 lab=VCP}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l16 lab=VIN}
T {Cascodes W/L 40/4 at the current density of MPB. L stays off 2 um:
the kit's 2 um bin gives about 1 uA of impact-ionization current
at Vsd 2 V, ff, 125 C, and the output resistance collapses} 360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -160 0 0 {name=M1C
L=2
W=40
nf=4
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
C {devices/lab_pin.sym} 20 -190 0 1 {name=l17 lab=D1}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l18 lab=VCN}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l19 lab=S1}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -160 0 0 {name=M2C
L=2
W=40
nf=4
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
C {devices/lab_pin.sym} 320 -190 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l22 lab=VCN}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l23 lab=S2}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l24 lab=VSS}
T {Cascodes W/L 40/2 at the current density of MNB,
so the pair drains sit one RN drop above TAIL} 360 -190 0 0 0.2 0.2 {}
T {INPUT PAIR AND TAIL} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=1
W=200
nf=20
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 lab=S1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2
L=1
W=200
nf=20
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l29 lab=S2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l32 lab=VSS}
T {Input pair W/L 200/1 near weak inversion: gm about 390 uS at 20 uA
Gate area 200 um2 each for flicker noise} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 160 0 0 {name=MT
L=4
W=164
nf=41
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
C {devices/lab_pin.sym} 320 130 0 1 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 280 160 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} 320 190 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 320 160 0 1 {name=l36 lab=VSS}
T {Tail, 41 fingers of the MB finger: 41 uA, 1 uA of it from the VCN branch} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MB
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l37 lab=IBIAS}
C {devices/lab_pin.sym} -20 160 0 0 {name=l38 lab=IBIAS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l40 lab=VSS}
T {Reference diode, two 4/4 fingers at 1 uA each.
MT matches it finger for finger: the kit's
single-finger and multi-finger devices differ by 5 %} -260 200 0 0 0.2 0.2 {}
T {CASCODE BIAS} 900 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -460 0 0 {name=RP
L=175
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -490 0 0 {name=l41 lab=VIN}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l42 lab=RP}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l43 lab=VSS}
T {175 kOhm with both 1 uA branches: 0.35 V across M3 and M4} 960 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -320 0 0 {name=MPB
L=4
W=2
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
C {devices/lab_pin.sym} 920 -350 0 1 {name=l44 lab=RP}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l45 lab=VCP}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l46 lab=VCP}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l47 lab=VIN}
T {VCP diode, W/L 2/4 at 1 uA, the current density of M3C} 960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -320 0 0 {name=MPS
L=4
W=2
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
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l48 lab=RP}
C {devices/lab_pin.sym} 1280 -320 0 0 {name=l49 lab=VCP}
C {devices/lab_pin.sym} 1320 -290 0 1 {name=l50 lab=VCN}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=l51 lab=VIN}
T {Copy of MPB: 1 uA into the VCN branch} 1360 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -160 0 0 {name=MNS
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l52 lab=VCP}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l53 lab=IBIAS}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l55 lab=VSS}
T {One 4/4 finger: about 1 uA for the VCP branch} 960 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -160 0 0 {name=MNB
L=2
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
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l56 lab=VCN}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l57 lab=VCN}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l58 lab=RN}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l59 lab=VSS}
T {VCN diode, W/L 2/2 at 1 uA, the current density of M1C} 1360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=RN
L=250
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l60 lab=RN}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l61 lab=TAIL}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l62 lab=VSS}
T {250 kOhm: 0.25 V across M1 and M2. The branch current
returns through the tail, so the pair carries 40 uA} 1360 -10 0 0 0.2 0.2 {}
