cowlrail load step between 0.1 mA and 20 mA
.include ../spice/cowlrail.spice
.param sel18=1

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR AND STEPPED LOAD
* The load is a conductance, so it has compliance: 0.1 mA at 1.8 V, stepped to
* 20 mA at 1 ms and back at 1.5 ms with 1 us edges.
xdut vin 0 ref range vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
vstep step 0 pwl(0 0 1m 0 1.001m 1 1.5m 1 1.501m 0)
bload vout 0 i = (1e-4 + 19.9e-3*v(step))*max(v(vout), 0)/1.8

.control
tran 0.2u 2m 0 0.2u
meas tran before find v(vout) at=0.99m
meas tran droop_low min v(vout) from=1m to=1.5m
meas tran loaded find v(vout) at=1.49m
meas tran rise_high max v(vout) from=1.5m to=2m
meas tran after find v(vout) at=2m
let droop_pct = 100*(before - droop_low)/before
let overshoot_pct = 100*(rise_high - loaded)/loaded
let load_regulation_pct = 100*(loaded - before)/before
echo "droop_pct = $&droop_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "load_regulation_pct = $&load_regulation_pct"
.endc
.end
