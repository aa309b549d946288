v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowlrail_pass: common-source PMOS pass device} -200 -200 0 0 0.4 0.4 {}
T {L 1 um keeps ro above 600 Ohm at 10 mA and Vsd 0.7 V
400 fingers of 20 um give Rds,on under 10 Ohm at Vsg 1.8 V, ss, -40 C} 80 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 0 0 0 {name=M1
L=1
W=8000
nf=400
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
C {devices/lab_pin.sym} 60 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=GATE}
C {devices/lab_pin.sym} 60 30 0 1 {name=l4 lab=VOUT}
C {devices/iopin.sym} -180 -120 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -180 -100 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -180 -80 0 0 {name=p3 lab=VOUT}
