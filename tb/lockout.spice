cowlrail input lockout thresholds
.include ../spice/cowlrail.spice

* SUPPLY RAMPED UP TO 3.3 V AT 1 V/MS, HELD WHILE THE SOFT START ENDS, AND DOWN
* TO 1.6 V AT 1 V/MS, REFERENCE, RANGE
vsup vsup 0 pwl(0 0 3.3m 3.3 8m 3.3 9.7m 1.6 10m 1.6)
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR AND LOAD
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
rload vout 0 {1.2*(1 + 0.5*sel18)/max(iload, 1e-9)}
vnominal nominal 0 {1.2*(1 + 0.5*sel18)}

.control
save v(vin) v(vout) v(nominal) v(xdut.xcore.xstart.run)
tran 10u 10m 0 10u uic
let nominal = v(nominal)[0]
* RUN is read against VIN only above 1.4 V, where its logic has a supply
let run_level = v(xdut.xcore.xstart.run)/max(v(vin), 0.1)
meas tran t_supply when v(vin)=1.4 rise=1
meas tran t_on when run_level=0.5 rise=1 from=$&t_supply
meas tran t_off when run_level=0.5 fall=last
meas tran uvlo_rise_v find v(vin) at=$&t_on
meas tran uvlo_fall_v find v(vin) at=$&t_off
meas tran vout_peak max v(vout)
let uvlo_hyst_mv = 1000*(uvlo_rise_v - uvlo_fall_v)
let vout_over_pct = 100*(vout_peak - nominal)/nominal
* No rise above the reference value counts as no overshoot
if vout_over_pct < 0
  let vout_over_pct = 0
end
echo "uvlo_rise_v = $&uvlo_rise_v"
echo "uvlo_fall_v = $&uvlo_fall_v"
echo "uvlo_hyst_mv = $&uvlo_hyst_mv"
echo "vout_over_pct = $&vout_over_pct"
.endc
.end
