.subckt cowlrail_ilim VIN VSS GATE VOUT LIMIT
* VOUT is left unconnected. The replica drain works into the sense resistor, 0.9 V
* to 1.5 V above VSS, so its drain-source voltage stays within 1.4 V of the pass
* device's from the onset at 2.5 V to a short from 3.6 V.

* REPLICA AND SENSE RESISTOR
* One finger of the pass device, so 1/400 of its current
XMREP sense GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* 10.6 kOhm at tt, so that near 35 mA in the pass device the sense node reaches
* the NMOS threshold. The wide resistor keeps its mismatch low.
XRS sense VSS VSS sky130_fd_pr__res_high_po_1p41 L=45 mult=1 m=1

* THRESHOLD AND GATE PULL-UP
* The NMOS threshold and the resistor move the same way over the corners (high
* at ss_cold, low at ff_hot), which narrows the spread of the trip current.
XMSENSE pg sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=7 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMMIRROR pg pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* About 100 kOhm across the mirror input. The sense current must reach several
* uA before the pull-up conducts, which keeps GATE free of current at 20 mA even
* at ff_hot.
XRLEAK VIN pg VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 m=1
* Ten times the mirror, enough to outdrive the error amplifier's full sink at
* GATE (0.8 mA to 1.5 mA in a short). The limit loop crosses near 100 MHz
* against the gate capacitance of the pass device, so the mirror uses short
* channels, and a larger ratio or a wider sense device costs phase margin.
XMPULL GATE pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=50 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* LIMIT FLAG
* 16% of the pull-up current into 500 kOhm trips the first inverter at about
* 8 uA of pull-up current, before the pull-up can move VOUT.
XMFLAG flag pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRF flag VSS VSS sky130_fd_pr__res_high_po_0p35 L=500 mult=1 m=1
* Strong NMOS for a low trip point
XMI1N flagb flag VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI1P flagb flag VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI2N LIMIT flagb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI2P LIMIT flagb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends cowlrail_ilim
