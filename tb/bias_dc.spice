bias_dc

* BIAS UNDER TEST
xbias vin 0 range 0 ibea ibaux ibsk rangeb ibst ibrg cowlrail_bias

* SUPPLY AND RANGE DRIVE
vsupply supply 0 {vdd}
rsupply supply vin 0.1
vrange rangesrc 0 1.6
rrange rangesrc range 10k

* AMPLIFIER BIAS DIODES
vea ibea eadiode 0
xeadiode eadiode eadiode 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vaux ibaux auxdiode 0
xauxdiode auxdiode auxdiode 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* SINK BIAS AND RANGE SWITCH
vsink sinkrail ibsk 0
vsinkrail sinkrail 0 1.8
vstart startrail ibst 0
vstartrail startrail 0 1.8
xswitch 0 rangeb 0 0 sky130_fd_pr__nfet_05v0_nvt L=0.9 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0

.control
save v(vin) v(rangeb) i(vsupply) i(vea) i(vaux) i(vsink) i(vstart) i(vrange)

* OPERATING POINT AT 3.3 V
alter vsupply dc=3.3
op
let ibsk_ua = i(vsink)*1e6
let ibst_ua = i(vstart)*1e6
let iself_ua = (-i(vsupply) - i(vea) - i(vaux) - i(vrange))*1e6
let ibea_op = i(vea)
set ibea_33 = $&ibea_op
echo "ibsk_ua = $&ibsk_ua"
echo "ibst_ua = $&ibst_ua"
echo "iself_ua = $&iself_ua"

* SUPPLY SWEEP, RANGE HIGH
dc vsupply 2.0 3.6 0.02
let ibea_slope = abs(deriv(i(vea)))/i(vea)*100
let ibaux_slope = abs(deriv(i(vaux)))/i(vaux)*100
let ibea_sens_pct_per_v = vecmax(ibea_slope)
let ibaux_sens_pct_per_v = vecmax(ibaux_slope)
let ibea_end_pct_per_v = (i(vea)[80]/i(vea)[0] - 1)/1.6*100
let rangeb_low_v = v(rangeb)[0]
meas dc ibea_sweep find i(vea) at=3.3
let ibea_match_pct = (ibea_sweep/$ibea_33 - 1)*100
echo "ibea_sens_pct_per_v = $&ibea_sens_pct_per_v"
echo "ibaux_sens_pct_per_v = $&ibaux_sens_pct_per_v"
echo "ibea_end_pct_per_v = $&ibea_end_pct_per_v"
echo "ibea_match_pct = $&ibea_match_pct"
echo "rangeb_low_v = $&rangeb_low_v"

* SUPPLY SWEEP, RANGE LOW
alter vrange dc=0.4
dc vsupply 2.0 3.6 0.02
let rangeb_high_v = v(rangeb)[0]
echo "rangeb_high_v = $&rangeb_high_v"

* RANGE OPEN
alter rrange r=1e12
dc vsupply 2.0 3.6 0.02
let rangeb_open_v = v(rangeb)[0]
echo "rangeb_open_v = $&rangeb_open_v"
.endc
.end
