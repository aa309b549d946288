cowlrail model parameters: error amplifier gain and input noise

* SUPPLY AND BIAS
vin vin 0 {vdd}
xbias vin 0 range 0 ibea ibaux ibsk rangeb ibst ibrg cowlrail_bias
rrange range 0 10k
xauxdiode ibaux ibaux auxsrc 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.00483 nrs=0.00483
xauxdegen auxsrc 0 0 sky130_fd_pr__res_high_po_0p35 L=59

* AMPLIFIER WITH THE PASS DEVICE AS LOAD
vhold hold 0 0
xea vin 0 inp inn out ibea hold cowlrail_ea
xpass vin out vout cowlrail_pass

* DC SERVO AT THE LOAD CURRENT
* The loop closes through a 1e9 H inductor, so every analysis above 1 mHz
* sees the amplifier open at its regulating operating point.
rload vout 0 {1.8/iload}
cload vout 0 1u
* the start-up leaf's output bleed, the same resistor as XRBL there
vbleed vout bleed 0
xrbl bleed 0 0 sky130_fd_pr__res_high_po_0p35 L=225
rtop vout fb 100k
rbot fb 0 200k
lservo fb inp 1e9
cin inp acp 1e3
vacp acp 0 dc 0 ac 1

* The reference side is driven straight, so the input noise is the amplifier's own
vref inn 0 1.2

.control
op
let out_v = v(out)
echo "ea_out_v = $&out_v"

* The bleed from VOUT, the start-up leaf's 225 kOhm resistor, loads the output
let bleed_ua = 1e6*i(vbleed)
echo "bleed_ua = $&bleed_ua"

ac dec 20 1m 100Meg
let gain = v(out)/v(inp)
wrdata ea_gain.txt gain

noise v(out) vacp dec 20 1 1Meg
setplot previous
wrdata ea_noise.txt inoise_spectrum
.endc
.end
