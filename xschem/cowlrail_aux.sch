v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowlrail_aux: five-transistor OTA, NMOS input pair} -260 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -240 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -360 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -240 -340 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -240 -320 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -240 -300 0 0 {name=p6 lab=IBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M3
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 lab=VIN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=D1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 lab=D1}
T {Mirror load W/L 40/2: Vsg near 1.3 V at 20 uA, ss, -40 C, so D1 stays above 0.6 V at VIN 2.0 V} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=M4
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l6 lab=VIN}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 lab=D1}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l8 lab=OUT}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {Input pair W/L 200/1 near weak inversion: gm about 370 uS at 20 uA
Gate area 200 um2 each for flicker noise} 60 -20 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MT
L=4
W=4
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 320 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l20 lab=VSS}
T {Tail 20 x the reference unit: 40 uA from the 2 uA IBIAS} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MB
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l21 lab=IBIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 lab=VSS}
T {Reference diode W/L 4/4, long for mirror accuracy} 60 190 0 0 0.2 0.2 {}
