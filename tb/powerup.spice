cowlrail power-up
.include ../spice/cowlrail.spice

* SUPPLY RAMP, REFERENCE, RANGE
vsup vsup 0 pwl(0 0 100u {vdd})
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR AND LOAD
xdut vin 0 ref range vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
rload vout 0 {1.2*(1 + 0.5*sel18)/max(iload, 1e-9)}
vnominal nominal 0 {1.2*(1 + 0.5*sel18)}

.control
tran 2u 12m 0 2u uic
let nominal = v(nominal)[0]
meas tran final find v(vout) at=12m
meas tran peak max v(vout) from=100u to=12m
meas tran lowest min v(vout)
meas tran t_supply when v(vsup)=2.49 rise=1
let band = abs(v(vout) - final)/final
meas tran t_settled when band=0.02 cross=last
let settle_ms = 1000*(t_settled - t_supply)
let overshoot_pct = 100*(peak - final)/final
let final_err_pct = 100*(final - nominal)/nominal
echo "settle_ms = $&settle_ms"
echo "overshoot_pct = $&overshoot_pct"
echo "final_err_pct = $&final_err_pct"
echo "vout_min_v = $&lowest"
.endc
.end
