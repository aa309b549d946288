v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowlrail_fbnet: resistive divider with speed-up capacitor and an RC boost network} -260 -520 0 0 0.4 0.4 {}
T {R1 (VOUT to X) is two 50 kOhm units and R2 (X to VSS) four, so 1/beta is 1.5 from unit ratio
The divider draws 6 uA on both ranges} -260 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} -240 -400 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -240 -380 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -240 -360 0 0 {name=p3 lab=FBO}
C {devices/iopin.sym} -240 -340 0 0 {name=p4 lab=N}
C {devices/ipin.sym} -240 -320 0 0 {name=p5 lab=RANGEB}
C {devices/iopin.sym} -240 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=R1A
L=49.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=DIV1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R1B
L=49.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l4 lab=DIV1}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=VSS}
T {50 kOhm unit, 49.6 um of 0.35 um poly} 20 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R2A
L=49.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l8 lab=DIV2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=R2B
L=49.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l10 lab=DIV2}
C {devices/lab_pin.sym} 0 130 0 0 {name=l11 lab=DIV3}
C {devices/lab_pin.sym} -20 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R2C
L=49.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l13 lab=DIV3}
C {devices/lab_pin.sym} 0 230 0 0 {name=l14 lab=DIV4}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=R2D
L=49.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l16 lab=DIV4}
C {devices/lab_pin.sym} 0 330 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=82 spiceprefix=X}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l19 lab=X}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l20 lab=VOUT}
T {C_B 149 pF, 82 units of 1.82 pF: beta_div reaches 1 near 16 kHz
sets the divider noise to about sqrt(1.5 kT/C_B)
Bottom plate on VOUT, so its substrate load stays off X} 220 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 420 -150 0 0 {name=MSW
L=0.9
W=80
nf=8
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
C {devices/lab_pin.sym} 440 -180 0 1 {name=l21 lab=VOUT}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l22 lab=RANGEB}
C {devices/lab_pin.sym} 440 -120 0 1 {name=l23 lab=X}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l24 lab=VSS}
T {Range switch across R1, on for 1.2 V only
Native device, W 80 um: Ron under 200 Ohm at VIN 2.0 V, ss, -40 C
It never conducts on the 1.8 V range, so its false noise stays out} 480 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 0 {name=R3A
L=399.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l100 lab=FBO}
C {devices/lab_pin.sym} 200 130 0 0 {name=l101 lab=R3N1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 200 0 0 {name=R3B
L=399.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l103 lab=R3N1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l104 lab=R3N2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 300 0 0 {name=R3C
L=399.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l106 lab=R3N2}
C {devices/lab_pin.sym} 200 330 0 0 {name=l107 lab=R3N3}
C {devices/lab_pin.sym} 180 300 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 400 0 0 {name=R3D
L=399.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l109 lab=R3N3}
C {devices/lab_pin.sym} 200 430 0 0 {name=l110 lab=R3N4}
C {devices/lab_pin.sym} 180 400 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 500 0 0 {name=R3E
L=399.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l112 lab=R3N4}
C {devices/lab_pin.sym} 200 530 0 0 {name=l113 lab=R3N5}
C {devices/lab_pin.sym} 180 500 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 600 0 0 {name=R3F
L=399.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l115 lab=R3N5}
C {devices/lab_pin.sym} 200 630 0 0 {name=l116 lab=R3N6}
C {devices/lab_pin.sym} 180 600 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 700 0 0 {name=R3G
L=399.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l118 lab=R3N6}
C {devices/lab_pin.sym} 200 730 0 0 {name=l119 lab=R3N7}
C {devices/lab_pin.sym} 180 700 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 800 0 0 {name=R3H
L=399.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l121 lab=R3N7}
C {devices/lab_pin.sym} 200 830 0 0 {name=l122 lab=R3N8}
C {devices/lab_pin.sym} 180 800 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 900 0 0 {name=R3I
L=399.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l124 lab=R3N8}
C {devices/lab_pin.sym} 200 930 0 0 {name=l125 lab=R3N9}
C {devices/lab_pin.sym} 180 900 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1000 0 0 {name=R3J
L=399.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l127 lab=R3N9}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l128 lab=N}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l129 lab=VSS}
T {R3 4.4 MOhm, ten 399.5 um units: A_fb zero near 200 Hz with C3 + C4} 220 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 100 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l28 lab=N}
C {devices/lab_pin.sym} 420 130 0 0 {name=l29 lab=FBO}
T {C3 40 pF, 22 units of 1.82 pF: A_fb pole near 1 kHz
Top plates of C3 and C4 on N, so no bottom-plate load moves A_fb} 440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 250 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=88 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l30 lab=N}
C {devices/lab_pin.sym} 420 280 0 0 {name=l31 lab=VSS}
T {C4 160 pF, 88 units: A_fb = 1 + C4/C3 = 5 above 1 kHz} 440 240 0 0 0.2 0.2 {}
