cowlrail model parameters: auxiliary amplifier input noise

* SUPPLY AND BIAS
vin vin 0 {vdd}
xbias vin 0 range 0 ibea ibaux ibsk rangeb ibst ibrg cowlrail_bias
vrange range 0 1.8
xeadiode ibea ibea 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4

* UNITY FOLLOWER
* The input sits at the 1.8 V range's tap voltage, and the output carries the
* error amplifier's gate and the network's C3 in place of the boost network.
vx x 0 dc 1.2 ac 1
xaux vin 0 x out out ibaux cowlrail_aux
xc3 out 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22
cea out 0 1p

.control
op
let offset_mv = (v(out) - v(x))*1e3
echo "aux_offset_mv = $&offset_mv"

noise v(out) vx dec 20 1 1Meg
setplot previous
wrdata aux_noise.txt inoise_spectrum
.endc
.end
