cowlrail feedback network noise on the 1.8 V range
* The output is FBO, which the error amplifier reads. VOUT is held by a source,
* so only the network, the auxiliary amplifier and the bias contribute.
vsup vin 0 {vdd}
vout vout 0 dc 1.8 ac 1
vrange range 0 1.8
xbias vin 0 range 0 ibea ibaux ibsk rangeb ibst ibrg cowlrail_bias
xaux vin 0 x n fbo ibaux cowlrail_aux
xfbnet vout x fbo n rangeb 0 cowlrail_fbnet
xload ibea ibea 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4
cea fbo 0 1p

.control
op
let ibias_ua = 1e6*@m.xbias.xm6b.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "ibias_ua = $&ibias_ua"

noise v(fbo) vout dec 20 10 100k 1
setplot noise1
* Every vector goes out under its name, because the extracted netlist numbers
* its devices afresh and the post step selects them by pattern
set wr_vecnames
wrdata fbnet_noise.txt all
.endc
.end
