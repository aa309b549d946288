cowlrail model parameters: feedback network transfers and noise

* SUPPLY AND BIAS
vin vin 0 {vdd}
xbias vin 0 range 0 ibea ibaux ibsk rangeb ibst ibrg cowlrail_bias
vrange range 0 1.8
xeadiode ibea ibea 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4

* NETWORK WITH THE AUXILIARY AMPLIFIER, 1.8 V RANGE
* VOUT is driven, so X over VOUT is beta_div and FBO over X is A_fb.
vout vout 0 dc 1.8 ac 1
xaux vin 0 x n fbo ibaux cowlrail_aux
xfbnet vout x fbo n rangeb 0 cowlrail_fbnet
cea fbo 0 1p

* PASSIVE NETWORK ALONE
* VOUT and FBO are held, so X carries the divider's own noise and N that of R3
* through R3 (C3 + C4).
vout_quiet vout_quiet 0 dc 1.8 ac 1
vfbo_quiet fbo_quiet 0 1.2
vrangeb_quiet rangeb_quiet 0 0
xquiet vout_quiet x_quiet fbo_quiet n_quiet rangeb_quiet 0 cowlrail_fbnet

.control
op
let rangeb_v = v(rangeb)
let divider_ua = -1e6*i(vout_quiet)
echo "rangeb_v = $&rangeb_v"
echo "divider_ua = $&divider_ua"

ac dec 20 1 10Meg
let beta_div = v(x)/v(vout)
let boost = v(fbo)/v(x)
wrdata fbnet_beta.txt beta_div
wrdata fbnet_boost.txt boost

noise v(x_quiet) vout_quiet dec 20 1 1Meg
setplot previous
wrdata fbnet_divider_noise.txt onoise_spectrum
noise v(n_quiet) vout_quiet dec 20 1 1Meg
setplot previous
wrdata fbnet_r3_noise.txt onoise_spectrum
.endc
.end
