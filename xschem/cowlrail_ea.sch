v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowlrail_ea: current-mirror OTA with asymmetric Miller compensation} -800 -1100 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB
L=4
W=60
nf=6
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
T {W/L 60/4, 6 fingers: weak inversion at 2 uA keeps IBIAS near 0.95 V} 90 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 150 0 0 {name=RB1
L=19.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {RB1 to RB3 in series: three units of R0, 0.12 V at 2 uA} 90 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RB2
L=19.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 350 0 0 {name=RB3
L=19.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=RF
L=4000
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {4 MOhm with CF: keeps MB noise out of the tail above 4 kHz, where only the INN path passes it} 90 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
T {6 x 30 um x 30 um, about 11 pF} 90 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M0
L=4
W=240
nf=24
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
T {4 x MB: 8 uA tail, gm1 up a third for the white noise} 990 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 150 0 0 {name=R0
L=14.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {L 14.6 um, 15 kOhm: RB1 to RB3 over 4, 0.12 V at 8 uA} 690 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -400 0 0 {name=M1
L=4
W=160
nf=8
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
T {W/L 160/4: weak inversion at gm/Id 19, and 640 um2 of gate for flicker noise} 990 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -400 0 0 {name=M2
L=4
W=160
nf=8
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
T {matched to M1} 1890 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -700 0 0 {name=M3
L=6
W=16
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
T {W/L 16/6 at 4 uA: M5 over M3 is 7.5} 990 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=M5
L=6
W=120
nf=10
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
T {7.5 x M3, 30 uA: W/L 20 for 1/gm5 below 5.6 kOhm} 90 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -850 0 0 {name=RX
L=3200
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {3.2 MOhm: zero 1/(pi RX CC) near 2.4 kHz} 90 -870 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -850 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
T {22 x 30 um x 30 um, about 41 pF} -310 -870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -700 0 0 {name=M4
L=6
W=10.66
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
T {W/L 10.66/6 at 4 uA: the density of the former 8/6, Vsg below 1.55 V at ss, -40 C} 1890 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -700 0 0 {name=M6
L=6
W=15.99
nf=3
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
T {1.5 x M4 by fingers, 6 uA} 2790 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -300 0 0 {name=M7
L=16
W=12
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
T {W/L 12/16: low gm, since M7 and M8 set a third of the white noise} 2790 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -300 0 0 {name=M8
L=16
W=60
nf=10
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
T {5 x M7: sinks the 30 uA of M5} 3690 -320 0 0 0.25 0.25 {}
C {devices/iopin.sym} -800 -900 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -800 -880 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 -860 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -800 -840 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -800 -820 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -800 -800 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -800 -780 0 0 {name=p7 lab=HOLD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=sb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 0 120 0 1 {name=l5 lab=sb}
C {devices/lab_pin.sym} 0 180 0 1 {name=l6 lab=sb1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 0 220 0 1 {name=l8 lab=sb1}
C {devices/lab_pin.sym} 0 280 0 1 {name=l9 lab=sb2}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 0 320 0 1 {name=l11 lab=sb2}
C {devices/lab_pin.sym} 0 380 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -20 350 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 0 470 0 1 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 0 530 0 1 {name=l15 lab=gt}
C {devices/lab_pin.sym} -20 500 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 0 620 0 1 {name=l17 lab=gt}
C {devices/lab_pin.sym} 0 680 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 920 30 0 1 {name=l20 lab=s0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 lab=gt}
C {devices/lab_pin.sym} 920 0 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 600 120 0 1 {name=l23 lab=s0}
C {devices/lab_pin.sym} 600 180 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 580 150 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l26 lab=da}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l28 lab=INP}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l30 lab=db}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l32 lab=INN}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l34 lab=m3d}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l35 lab=VIN}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l36 lab=da}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l37 lab=VIN}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l38 lab=m5d}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l39 lab=VIN}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l40 lab=g5}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l41 lab=VIN}
C {devices/lab_pin.sym} 0 -880 0 1 {name=l42 lab=da}
C {devices/lab_pin.sym} 0 -820 0 1 {name=l43 lab=g5}
C {devices/lab_pin.sym} -20 -850 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} -400 -880 0 1 {name=l45 lab=OUT}
C {devices/lab_pin.sym} -400 -820 0 1 {name=l46 lab=g5}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l47 lab=m4d}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l48 lab=VIN}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l49 lab=db}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l50 lab=VIN}
C {devices/lab_pin.sym} 2720 -670 0 1 {name=l51 lab=m6d}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=l52 lab=VIN}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l53 lab=db}
C {devices/lab_pin.sym} 2720 -700 0 1 {name=l54 lab=VIN}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l55 lab=m7d}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l57 lab=dc}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l59 lab=m8d}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l61 lab=dc}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l62 lab=VSS}
T {CASCODES} 0 -1300 0 0 0.5 0.5 {}
T {Each cascode shares the gate of the device below it and sits in its own n-well or on a native channel, so the lower device keeps about 0.4 V.} 0 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -550 0 0 {name=M3C
L=1
W=64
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
T {M5C over 7.5, so M3 and M5 see the same drain voltage} 540 -570 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 470 -520 0 1 {name=l501 lab=da}
C {devices/lab_pin.sym} 470 -580 0 1 {name=l502 lab=m3d}
C {devices/lab_pin.sym} 430 -550 0 0 {name=l503 lab=da}
C {devices/lab_pin.sym} 470 -550 0 1 {name=l504 lab=m3d}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -550 0 0 {name=M5C
L=1
W=480
nf=20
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
T {W/L 480/1: Vsg 0.35 V below M5, keeps M5 in saturation at ff, 125 C} 90 -570 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l505 lab=OUT}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l506 lab=m5d}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l507 lab=g5}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l508 lab=m5d}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1350 -550 0 0 {name=M4C
L=1
W=64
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
T {matched to M6C by fingers} 1440 -570 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1370 -520 0 1 {name=l509 lab=db}
C {devices/lab_pin.sym} 1370 -580 0 1 {name=l510 lab=m4d}
C {devices/lab_pin.sym} 1330 -550 0 0 {name=l511 lab=db}
C {devices/lab_pin.sym} 1370 -550 0 1 {name=l512 lab=m4d}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2250 -550 0 0 {name=M6C
L=1
W=96
nf=3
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
T {W/L 96/1: holds the drain of M6 against VIN, the largest supply term} 2340 -570 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2270 -520 0 1 {name=l513 lab=dc}
C {devices/lab_pin.sym} 2270 -580 0 1 {name=l514 lab=m6d}
C {devices/lab_pin.sym} 2230 -550 0 0 {name=l515 lab=db}
C {devices/lab_pin.sym} 2270 -550 0 1 {name=l516 lab=m6d}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3150 -450 0 0 {name=M7C
L=2
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
T {native, matched to M8C} 3240 -470 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 3170 -480 0 1 {name=l517 lab=dc}
C {devices/lab_pin.sym} 3170 -420 0 1 {name=l518 lab=m7d}
C {devices/lab_pin.sym} 3130 -450 0 0 {name=l519 lab=dc}
C {devices/lab_pin.sym} 3170 -450 0 1 {name=l520 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 4050 -450 0 0 {name=M8C
L=2
W=120
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
T {native W/L 120/2: about 0.2 V of Vgs leaves M8 0.8 V of drain voltage} 4140 -470 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 4070 -480 0 1 {name=l521 lab=OUT}
C {devices/lab_pin.sym} 4070 -420 0 1 {name=l522 lab=m8d}
C {devices/lab_pin.sym} 4030 -450 0 0 {name=l523 lab=dc}
C {devices/lab_pin.sym} 4070 -450 0 1 {name=l524 lab=VSS}
T {DROOP PULL-DOWN} 0 850 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MS1
L=4
W=15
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
T {W/L 15/4 at the current density of MB: 0.5 uA with RS1} 90 1780 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l101 lab=inp_shift}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l102 lab=s1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l103 lab=gt}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1950 0 0 {name=RS1
L=234
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {L 234 um, 240 kOhm: 0.12 V at 0.5 uA, as RB1 to RB3} 90 1930 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 1920 0 1 {name=l105 lab=s1}
C {devices/lab_pin.sym} 0 1980 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} -20 1950 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1800 0 0 {name=MS2
L=4
W=15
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
T {as MS1} 990 1780 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l108 lab=inn_shift}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l109 lab=s2}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l110 lab=gt}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1950 0 0 {name=RS2
L=234
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {as RS1} 990 1930 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 900 1920 0 1 {name=l112 lab=s2}
C {devices/lab_pin.sym} 900 1980 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 880 1950 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1800 0 0 {name=MS3
L=4
W=15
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
T {as MS1} 1890 1780 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l115 lab=pmirror}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l116 lab=s3}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l117 lab=gt}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1950 0 0 {name=RS3
L=234
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {as RS1} 1890 1930 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1800 1920 0 1 {name=l119 lab=s3}
C {devices/lab_pin.sym} 1800 1980 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1780 1950 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1800 0 0 {name=MS4
L=4
W=30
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
T {2 x MS1, 1 uA: more than twice the resting stack current, so MPD is off at rest} 2790 1780 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2720 1770 0 1 {name=l122 lab=pull}
C {devices/lab_pin.sym} 2720 1830 0 1 {name=l123 lab=s4}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l124 lab=gt}
C {devices/lab_pin.sym} 2720 1800 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 1950 0 0 {name=RS4
L=117
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {half of RS1} 2790 1930 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2700 1920 0 1 {name=l126 lab=s4}
C {devices/lab_pin.sym} 2700 1980 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2680 1950 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MF1
L=1
W=10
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
T {W/L 10/1: shifts INP down about 0.9 V, so the stack fits under VIN 2.5 V} 90 1080 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l129 lab=VIN}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l130 lab=inp_shift}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l131 lab=INP}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1100 0 0 {name=MF2
L=1
W=10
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
T {matched to MF1} 990 1080 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l133 lab=VIN}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l134 lab=inn_shift}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l135 lab=INN}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 900 0 0 {name=MP1
L=4
W=10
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
T {W/L 10/4, 0.5 uA} 1890 880 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l137 lab=VIN}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l138 lab=pmirror}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l139 lab=pmirror}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l140 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 900 0 0 {name=MP2
L=4
W=10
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
T {matched to MP1, feeds the replica} 2790 880 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2720 870 0 1 {name=l141 lab=VIN}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l142 lab=replica}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l143 lab=pmirror}
C {devices/lab_pin.sym} 2720 900 0 1 {name=l144 lab=VIN}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2700 1150 0 0 {name=MR1
L=0.9
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
T {native, W/L 20/0.9: sets the stack gate at 0.5 uA} 2790 1130 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2720 1120 0 1 {name=l145 lab=replica}
C {devices/lab_pin.sym} 2720 1180 0 1 {name=l146 lab=replica_mid}
C {devices/lab_pin.sym} 2680 1150 0 0 {name=l147 lab=replica}
C {devices/lab_pin.sym} 2720 1150 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 1400 0 0 {name=MR2
L=1
W=20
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
T {W/L 20/1, same body bias as MK2} 2790 1380 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l149 lab=replica_mid}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l151 lab=inn_shift}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l152 lab=VIN}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3600 1150 0 0 {name=MK1
L=0.9
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
T {half of MR1, rests near 0.45 uA with its drain at VIN} 3690 1130 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 3620 1120 0 1 {name=l153 lab=VIN}
C {devices/lab_pin.sym} 3620 1180 0 1 {name=l154 lab=stack}
C {devices/lab_pin.sym} 3580 1150 0 0 {name=l155 lab=replica}
C {devices/lab_pin.sym} 3620 1150 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 1400 0 0 {name=MK2
L=1
W=10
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
T {half of MR2: the current grows exponentially as INP falls below INN} 3690 1380 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 3620 1370 0 1 {name=l157 lab=stack}
C {devices/lab_pin.sym} 3620 1430 0 1 {name=l158 lab=pull}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l159 lab=inp_shift}
C {devices/lab_pin.sym} 3620 1400 0 1 {name=l160 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 1400 0 0 {name=MD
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
T {W/L 2/1} 4590 1380 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 4520 1370 0 1 {name=l161 lab=pull}
C {devices/lab_pin.sym} 4520 1430 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 4480 1400 0 0 {name=l163 lab=pull}
C {devices/lab_pin.sym} 4520 1400 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 1400 0 0 {name=MPD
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
T {100 x MD: some mA out of the pass gate during a droop} 5490 1380 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 5420 1370 0 1 {name=l165 lab=OUT}
C {devices/lab_pin.sym} 5420 1430 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 5380 1400 0 0 {name=l167 lab=pull}
C {devices/lab_pin.sym} 5420 1400 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 1400 0 0 {name=MG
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
T {W/L 4/1: holds pull near VSS against MK2 while HOLD is high, so MPD stays off until the soft start is done} 6390 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6320 1370 0 1 {name=l900 lab=pull}
C {devices/lab_pin.sym} 6320 1430 0 1 {name=l901 lab=VSS}
C {devices/lab_pin.sym} 6280 1400 0 0 {name=l902 lab=HOLD}
C {devices/lab_pin.sym} 6320 1400 0 1 {name=l903 lab=VSS}
