cowlrail output short through 1 Ohm
.include ../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR, LOAD AND SHORT
* The short is a 1 S conductance switched on at 0.5 ms and off at 1.5 ms with
* 1 us edges.
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
rload vout 0 {1.2*(1 + 0.5*sel18)/max(iload, 1e-9)}
vshort short 0 pwl(0 0 0.5m 0 0.501m 1 1.5m 1 1.501m 0)
bshort vout 0 i = v(short)*v(vout)

.control
save v(vout) i(vsup)
tran 0.2u 8m 0 0.2u
wrdata short.txt v(vout) i(vsup)
meas tran before find v(vout) at=0.49m
meas tran iin_peak min i(vsup) from=0.5m to=1.501m
meas tran iin_held min i(vsup) from=0.52m to=1.501m
meas tran iin_late_min min i(vsup) from=1.2m to=1.5m
meas tran iin_late_max max i(vsup) from=1.2m to=1.5m
meas tran vout_shorted find v(vout) at=1.5m
meas tran peak max v(vout) from=1.501m to=8m
meas tran final find v(vout) at=8m

* Recovery: from the release until VOUT stays within 2% of its value before
* the short
let band = abs(v(vout) - before)/before
meas tran t_back when band=0.02 cross=last from=1.501m to=8m
let short_recover_ms = 1000*(t_back - 1.501m)
let short_over_pct = 100*(peak - before)/before

* Input current during the short, the first 20 us left out, and its ripple
* over the last 0.3 ms as the sign of an oscillation
let ishort_ma = -1000*iin_held
let ishort_peak_ma = -1000*iin_peak
let ishort_ripple_ma = 1000*(iin_late_max - iin_late_min)
let final_err_pct = 100*(final - before)/before
echo "ishort_ma = $&ishort_ma"
echo "ishort_peak_ma = $&ishort_peak_ma"
echo "ishort_ripple_ma = $&ishort_ripple_ma"
echo "vout_shorted_v = $&vout_shorted"
echo "short_over_pct = $&short_over_pct"
echo "short_recover_ms = $&short_recover_ms"
echo "final_err_pct = $&final_err_pct"
.endc
.end
