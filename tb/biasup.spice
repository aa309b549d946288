biasup

* BIAS UNDER TEST
xbias vin 0 range 0 ibea ibaux ibsk rangeb ibst ibrg cowlrail_bias

* SUPPLY RAMP AND RANGE DRIVE
vsupply supply 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vin 0.1
vrange rangesrc 0 0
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

* Node sets force the core on for the design value, so ibea_error_pct compares the
* settled transient with the running state and fails a bias that stays off.
.nodeset v(xbias.vpg)={vdd-1.4} v(xbias.vng)=0.7

.csparam ramp={ramp_us}
.tran {ramp_us*10n} {ramp_us*1u+500u} 0 {min(ramp_us*10n, 1u)}

.control
save v(vin) i(vea) i(vaux)
op
let ibea_design = i(vea)
set design = $&ibea_design
let ibea_design_ua = ibea_design*1e6
echo "ibea_design_ua = $&ibea_design_ua"

run
let tend = ramp*1e-6 + 500e-6
meas tran ibea_end find i(vea) at=$&tend
meas tran ibaux_end find i(vaux) at=$&tend
meas tran tcross when v(vin)=2 rise=1

* A failed measure keeps its old value, so start from one second.
let thalf = 1
let half = ibea_end/2
meas tran thalf when i(vea)=$&half rise=1
let start = (thalf - tcross)*1e6
if start < 0
  let start = 0
end
let ibea_final_ua = ibea_end*1e6
let ibaux_final_ua = ibaux_end*1e6
let ibea_error_pct = (ibea_end/$design - 1)*100
echo "start_us = $&start"
echo "ibea_final_ua = $&ibea_final_ua"
echo "ibaux_final_ua = $&ibaux_final_ua"
echo "ibea_error_pct = $&ibea_error_pct"
.endc
.end
