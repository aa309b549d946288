* comparator-gated NMOS sink with enable discharge

.subckt cowlrail_sink VIN VSS VOUT X REF DIS IB

* BIAS
XMB IB IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; diode for the 100 nA from IB, long to match the tail
XMT tail IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; 1:1, so the comparator idles at IB

* COMPARATOR
* The offset is the finger count, nine on X against six on REF, about 20 mV at
* 27 C in weak inversion and rising with temperature. Every finger is the same
* 3 um by 8 um cell because the models bin by finger width. A 2.8 um finger
* against a 4 um one moved the threshold by 24 mV on its own.
XM1 mirror X tail tail sky130_fd_pr__pfet_g5v0d10v5 L=8 W=27 nf=9 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; nine fingers, 216 um2 for matching, about 130 fF on X
XM2 drive REF tail tail sky130_fd_pr__pfet_g5v0d10v5 L=8 W=18 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; six fingers of the same cell
* Each mirror side is two L=20 devices in series, so it runs in strong inversion
* and its mismatch adds little to the offset
XM3A mirror mirror mirror_low VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; upper half of the diode
XM3B mirror_low mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; lower half of the diode
XM4A drive mirror drive_low VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; matches XM3A
XM4B drive_low mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; matches XM3B

* SINK AND DISCHARGE
* The sink gate (drive) rises no higher than the common source of the pair,
* about 2 V at every supply, which bounds the sink current. With IB off the
* comparator is dead, so XMG holds drive low and XMD works alone.
XMS VOUT drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=24 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; 2.8 mA at 100 mV overdrive at ff_hot, W kept down by leakage at 125 C
XMG drive DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; only discharges the gate of XMS
XMD VOUT DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=30 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; about 400 Ohm with a 2.5 V gate, 0.6 ms to 0.1 V on 1 uF
.ends cowlrail_sink
