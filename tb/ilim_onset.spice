cowlrail current limit onset under a slow load ramp
.include ../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR AND RAMPED LOAD
* The load is a conductance that draws 0 to 45 mA at nominal VOUT, 2 mA over
* the first millisecond and 20 mA/ms after that. Near zero load the pass device
* has little transconductance, and a steeper start droops VOUT by 2% at once.
* The onset sits near 30 to 36 mA at the corners; a ramp that ends before the
* output has fallen 2% leaves ilim_onset_ma unset, and the run fails.
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
vramp ramp 0 pwl(0 0 0.2m 0 1.2m 2m 3.35m 45m)
vnominal nominal 0 {1.2*(1 + 0.5*sel18)}
bload vout 0 i = v(ramp)*max(v(vout), 0)/v(nominal)

.control
* The start-up leaf leaves op without a unique path to regulation: a short
* transient from the supply settles the operating point first
optran 0 0 0 25u 8m 0
save v(vout) v(ramp) v(nominal) v(vin) v(xdut.xcore.limit)
save @m.xdut.xcore.xilim.xmpull.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 2u 3.35m 0 2u
meas tran unloaded find v(vout) at=0.19m
let iout = v(ramp)*v(vout)/v(nominal)
let low = 0.98*unloaded
meas tran t10 when iout=10m rise=1
meas tran t20 when iout=20m rise=1
meas tran ilim_onset find iout when v(vout)=$&low fall=1 from=$&t10
meas tran vout_20 find v(vout) at=$&t20

* LIMIT is taken as asserted above half of VIN
let limit_frac = v(xdut.xcore.limit)/v(vin)
meas tran ilim_flag find iout when limit_frac=0.5 rise=1
meas tran limit_20 max limit_frac from=0 to=$&t20

* GATE pull-up current when LIMIT asserts and at 20 mA
let ipull = @m.xdut.xcore.xilim.xmpull.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran ipull_flag find ipull when limit_frac=0.5 rise=1
meas tran ipull_20 find ipull at=$&t20

let ilim_onset_ma = 1000*ilim_onset
let ilim_flag_ma = 1000*ilim_flag
let droop_20_pct = 100*(unloaded - vout_20)/unloaded
let ipull_flag_ua = 1e6*ipull_flag
let ipull_20ma_na = 1e9*ipull_20
echo "ilim_onset_ma = $&ilim_onset_ma"
echo "ilim_flag_ma = $&ilim_flag_ma"
echo "droop_20_pct = $&droop_20_pct"
echo "limit_20ma_frac = $&limit_20"
echo "ipull_flag_ua = $&ipull_flag_ua"
echo "ipull_20ma_na = $&ipull_20ma_na"
.endc
.end
