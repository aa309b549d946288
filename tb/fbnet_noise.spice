cowlrail feedback network noise on the 1.8 V range
* The output is FBO, which the error amplifier reads. VOUT is held by a source,
* so only the network, the auxiliary amplifier and the bias contribute.
vsup vin 0 {vdd}
vout vout 0 dc 1.8 ac 1
vrange range 0 1.8
xbias vin 0 range ibea ibaux vout rangeb cowlrail_bias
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
wrdata fbnet_noise.txt
+ onoise_r.xfbnet.xr1a.x0.rbody onoise_r.xfbnet.xr1a.x0.rhead
+ onoise_r.xfbnet.xr1b.x0.rbody onoise_r.xfbnet.xr1b.x0.rhead
+ onoise_r.xfbnet.xr2a.x0.rbody onoise_r.xfbnet.xr2a.x0.rhead
+ onoise_r.xfbnet.xr2b.x0.rbody onoise_r.xfbnet.xr2b.x0.rhead
+ onoise_r.xfbnet.xr2c.x0.rbody onoise_r.xfbnet.xr2c.x0.rhead
+ onoise_r.xfbnet.xr2d.x0.rbody onoise_r.xfbnet.xr2d.x0.rhead
+ onoise_r.xfbnet.xr3a.x0.rbody onoise_r.xfbnet.xr3a.x0.rhead
+ onoise_r.xfbnet.xr3b.x0.rbody onoise_r.xfbnet.xr3b.x0.rhead
+ onoise_r.xfbnet.xr3c.x0.rbody onoise_r.xfbnet.xr3c.x0.rhead
+ onoise_r.xfbnet.xr3d.x0.rbody onoise_r.xfbnet.xr3d.x0.rhead
+ onoise_r.xfbnet.xr3e.x0.rbody onoise_r.xfbnet.xr3e.x0.rhead
+ onoise_r.xfbnet.xr3f.x0.rbody onoise_r.xfbnet.xr3f.x0.rhead
+ onoise_r.xfbnet.xr3g.x0.rbody onoise_r.xfbnet.xr3g.x0.rhead
+ onoise_r.xfbnet.xr3h.x0.rbody onoise_r.xfbnet.xr3h.x0.rhead
+ onoise_r.xfbnet.xr3i.x0.rbody onoise_r.xfbnet.xr3i.x0.rhead
+ onoise_r.xfbnet.xr3j.x0.rbody onoise_r.xfbnet.xr3j.x0.rhead
+ onoise.m.xfbnet.xmsw.msky130_fd_pr__nfet_05v0_nvt
+ onoise_spectrum
.endc
.end
