cowlrail_ea open-loop gain, output resistance and input noise

* SUPPLY AND BIAS
vin vin 0 {vdd}
vsup vin vin_ea 0
xbias vin 0 range 0 ibea ibaux ibsk rangeb ibst ibrg cowlrail_bias
rrange range 0 10k
xauxdiode ibaux ibaux auxsrc 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.00483 nrs=0.00483
xauxdegen auxsrc 0 0 sky130_fd_pr__res_high_po_0p35 L=59
vib ibea ibias 0

* AMPLIFIER AND PASS DEVICE
vhold hold 0 0
xea vin_ea 0 inp inn out ibias hold cowlrail_ea
xpass vin out vout cowlrail_pass

* DC SERVO
* The loop is closed through a 1e9 H inductor only, so the amplifier sits at the
* 10 mA operating point while every analysis above 1 mHz sees it open.
rload vout 0 180
cload vout 0 1u
rtop vout fb 100k
rbot fb 0 200k
lservo fb inp 1e9
cin inp acp 1e3
vacp acp 0 dc 0 ac 1
iout 0 out dc 0 ac 0

* REFERENCE THROUGH 150 KOHM
vref refsrc 0 dc 1.2 ac 0
xrref refsrc inn 0 sky130_fd_pr__res_high_po_0p35 L=149.8

.control
* OPERATING POINT
op
let supply_ua = i(vsup)*1e6
let ibias_ua = i(vib)*1e6
let out_v = v(out)
let vout_v = v(vout)
let offset_mv = (v(inp) - v(inn))*1e3
let ibias_pin_v = v(ibias)
echo "supply_ua = $&supply_ua"
echo "ibias_ua = $&ibias_ua"
echo "ibias_pin_v = $&ibias_pin_v"
echo "out_v = $&out_v"
echo "vout_v = $&vout_v"
echo "offset_mv = $&offset_mv"

* GAIN FROM INP
ac dec 20 1m 100Meg
let gain = v(out)/v(inp)
meas ac dc_gain_db find vdb(gain) at=1m
let pole_level = dc_gain_db - 3
meas ac pole_hz when vdb(gain)=pole_level fall=1
meas ac mid_gain find vm(gain) at=50k
* The zero is read where the gain is sqrt(2) above its mid-band value.
let zero_level = mid_gain*sqrt(2)
meas ac zero_hz when vm(gain)=zero_level fall=1
meas ac gain_inp_10k find vm(gain) at=10k
set inp_10k = $&gain_inp_10k

* GAIN FROM INN
alter @vacp[acmag] = 0
alter @vref[acmag] = 1
ac dec 20 1k 100k
let gain = v(out)/v(refsrc)
meas ac gain_inn_10k find vm(gain) at=10k
set inn_10k = $&gain_inn_10k
let gain_match_pct = 100*($inp_10k - $inn_10k)/$inp_10k
echo "gain_match_pct = $&gain_match_pct"

* MID-BAND OUTPUT RESISTANCE
* The real part of the admittance leaves out the 25 pF of the pass gate.
alter @vref[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 50k 50k
let admittance = 1/v(out)
let rout_mid_kohm = 1/real(admittance)/1000
echo "rout_mid_kohm = $&rout_mid_kohm"

* INPUT NOISE
* The reference resistor is taken out, so the figure is the amplifier alone
* with RX and the bias current it is fed.
alter @iout[acmag] = 0
alter @vacp[acmag] = 1
noise v(out) vacp dec 10 1 1Meg 1
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let reference = onoise_r.xrref.x0.rbody_thermal^2 + onoise_r.xrref.x0.rhead_thermal^2 + onoise_r.xrref.x0.rbody_1overf^2 + onoise_r.xrref.x0.rhead_1overf^2
let density = sqrt(inoise_spectrum^2 - reference/gain^2)
let noise_10hz_nv = density[10]*1e9
let noise_white_nv = density[50]*1e9
echo "noise_10hz_nv = $&noise_10hz_nv"
echo "noise_white_nv = $&noise_white_nv"
.endc
.end
