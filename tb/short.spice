cowlrail output short through 1 Ohm
.include ../spice/cowlrail.spice
* soft = 0 shorts the output in regulation, from 0.5 ms to 1.5 ms; soft = 1
* powers up with a 10 us ramp and shorts it from 2.5 ms to 3.5 ms, during the
* soft start, and the release is judged against nominal
.param soft=0 ts={soft > 0 ? 2.5m : 0.5m} tend={soft > 0 ? 9.5m : 7m}
.csparam soft={soft}
.csparam ts={ts}
.csparam tend={tend}

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 pwl(0 {vdd*(1 - soft)} 10u {vdd})
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR, LOAD AND SHORT
* The short is a 1 S conductance switched on for 1 ms with 1 us edges.
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
rload vout 0 {1.2*(1 + 0.5*sel18)/max(iload, 1e-9)}
vshort short 0 pwl(0 0 {ts} 0 {ts + 1u} 1 {ts + 1m} 1 {ts + 1.001m} 0)
vnominal nominal 0 {1.2*(1 + 0.5*sel18)}
bshort vout 0 i = v(short)*v(vout)

.control
save v(vout) i(vsup) v(nominal)
let t_short = ts
let t_held = ts + 20u
let t_late = ts + 0.7m
let t_release = ts + 1m
let t_free = ts + 1.001m
if soft > 0
  tran 2u $&tend 0 2u uic
else
* The start-up leaf leaves op without a unique path to regulation: a short
* transient from the supply settles the operating point first
  optran 0 0 0 25u 8m 0
  tran 2u $&tend 0 2u
end
wrdata short.txt v(vout) i(vsup)
let nominal = v(nominal)[0]
meas tran before find v(vout) at=$&ts
if soft > 0
  let before = nominal
end
meas tran iin_peak min i(vsup) from=$&t_short to=$&t_free
meas tran iin_held min i(vsup) from=$&t_held to=$&t_free
meas tran iin_late_min min i(vsup) from=$&t_late to=$&t_release
meas tran iin_late_max max i(vsup) from=$&t_late to=$&t_release
meas tran vout_shorted find v(vout) at=$&t_release
meas tran peak max v(vout) from=$&t_free to=$&tend
meas tran final find v(vout) at=$&tend

* Recovery: from the release until VOUT stays within 2% of its value before
* the short (of nominal during the soft start)
let band = abs(v(vout) - before)/before
meas tran t_back when band=0.02 cross=last from=$&t_free to=$&tend
let short_recover_ms = 1000*(t_back - t_free)
let short_over_pct = 100*(peak - before)/before
* No rise above the reference value counts as no overshoot
if short_over_pct < 0
  let short_over_pct = 0
end

* Input current during the short, its peak and its level once the first 20 us
* are over, and its ripple over the last 0.3 ms as the sign of an oscillation
let ishort_ma = -1000*iin_peak
let ishort_held_ma = -1000*iin_held
let ishort_ripple_ma = 1000*(iin_late_max - iin_late_min)
let final_err_pct = 100*(final - before)/before
echo "ishort_ma = $&ishort_ma"
echo "ishort_held_ma = $&ishort_held_ma"
echo "ishort_ripple_ma = $&ishort_ripple_ma"
echo "vout_shorted_v = $&vout_shorted"
echo "short_over_pct = $&short_over_pct"
echo "short_recover_ms = $&short_recover_ms"
echo "final_err_pct = $&final_err_pct"
.endc
.end
