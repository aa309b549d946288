cowlrail_aux open-loop gain and supply rejection as a follower

* SUPPLY
vsup vin 0 dc {vdd} ac 0
vauxsup vin auxvin 0

* BIAS
* A kit PMOS mirror delivers the 2 uA, so IBIAS sees a real output resistance
* that moves with VIN as the bias block's output does.
iref pref 0 2u
xmref pref pref vin vin sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xmsrc ibsrc pref vin vin sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
vib ibsrc ibias 0

* DIVIDER TAP X
* R1 parallel R2 is 66.7 kOhm, and C_B ties X to VOUT, which is quiet here.
vx xsrc 0 dc 1.2 ac 0
xrx xsrc x 0 sky130_fd_pr__res_high_po_0p35 L=66.1
cb x 0 150p

* AMPLIFIER AS IN THE REGULATOR
xaux auxvin 0 x n out ibias cowlrail_aux

* FEEDBACK NETWORK SIDE AND ERROR AMPLIFIER GATE
* R3, C3 and C4 as in cowlrail_fbnet. The error amplifier's input device is
* held in inversion with its channel at ground, the largest gate load it gives.
xr3 out n 0 sky130_fd_pr__res_high_po_0p35 L=3995
xc3 out n sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=8 m=8
xc4 n 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=32 m=32
xeagate 0 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0
cwout out 0 40f
cwn n 0 20f

.control
save v(vin) v(x) v(n) v(out) i(vauxsup) i(vib)

* OPERATING POINT
op
let aux_current_ua = (i(vauxsup) + i(vib))*1e6
let ibias_ua = i(vib)*1e6
let offset_mv = (v(out) - v(x))*1e3
echo "aux_current_ua = $&aux_current_ua"
echo "ibias_ua = $&ibias_ua"
echo "offset_mv = $&offset_mv"

* OPEN-LOOP GAIN
* Read inside the closed follower as OUT over INP - INN, so the operating
* point and the load are those of the regulator.
alter @vx[acmag] = 1
ac dec 20 1m 100Meg
let gain = v(out)/(v(x) - v(n))
meas ac aux_dc_gain_db find vdb(gain) at=1m
meas ac aux_unity_hz when vdb(gain)=0 fall=1

* SUPPLY REJECTION
alter @vx[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 1 100k
let rejection = -20*log10(mag(v(out)/v(vin)))
meas ac aux_psrr_10hz_db find rejection at=10
meas ac aux_psrr_1k_db find rejection at=1k
.endc
.end
