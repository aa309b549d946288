cowlrail load step between a base load and 20 mA
.include ../spice/cowlrail.spice
* base is the load before and after the step: 0.1 mA, or 0 for no load at all.
* With no load only the sink and the divider pull the output back after the
* step down, so that run lasts 15 ms.
.param base=1e-4 tend={base > 0 ? 7m : 15m}
.csparam tend={tend}

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR AND STEPPED LOAD
* The load is a conductance, so it has compliance: the base load at nominal,
* stepped to 20 mA at 1 ms and back at 4 ms with 1 us edges.
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
vstep step 0 pwl(0 0 1m 0 1.001m 1 4m 1 4.001m 0)
bload vout 0 i = (base + (20e-3 - base)*v(step))*max(v(vout), 0)/(1.2*(1 + 0.5*sel18))

.control
* The start-up leaf leaves op without a unique path to regulation: a short
* transient from the supply settles the operating point first
optran 0 0 0 25u 8m 0
save v(vout)
tran 1u $&tend 0 1u
wrdata loadstep.txt v(vout)
meas tran before find v(vout) at=0.99m
meas tran droop_low min v(vout) from=1m to=4m
meas tran loaded find v(vout) at=3.99m
meas tran rise_high max v(vout) from=4m to=$&tend
meas tran later_low min v(vout) from=4.001m to=$&tend
meas tran unloaded find v(vout) at=$&tend

* Settling: from each edge until VOUT stays within 0.5% of the value it
* reaches just before the next edge
let band_up = abs(v(vout) - loaded)/loaded
let band_down = abs(v(vout) - unloaded)/unloaded
meas tran t_up when band_up=0.005 cross=last from=1m to=3.99m
meas tran t_down when band_down=0.005 cross=last from=4m to=$&tend
let settle_up_us = 1e6*(t_up - 1m)
let settle_down_us = 1e6*(t_down - 4m)

let droop_pct = 100*(before - droop_low)/before
let overshoot_pct = 100*(rise_high - unloaded)/unloaded
* Undershoot below the value before the step once the load has gone, where the
* sink's correction of the overshoot could carry the output too far
let undershoot_pct = 100*(before - later_low)/before
if undershoot_pct < 0
  let undershoot_pct = 0
end
let load_regulation_pct = 100*(loaded - before)/before
echo "droop_pct = $&droop_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "load_regulation_pct = $&load_regulation_pct"
echo "undershoot_pct = $&undershoot_pct"
.endc
.end
