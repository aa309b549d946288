cowlrail input step between 2.5 V and 3.6 V
.include ../spice/cowlrail.spice
.param edge_us=10

* SUPPLY STEPPED UP AT 8 MS AND DOWN AT 10 MS, REFERENCE, RANGE
vsup vsup 0 pwl(0 0 100u 2.5 8m 2.5 {8m + edge_us*1u} 3.6 10m 3.6 {10m + edge_us*1u} 2.5)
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
save v(vin) v(vout) v(nominal) v(xdut.xcore.xstart.state)
tran 2u 13m 0 2u uic
let nominal = v(nominal)[0]
meas tran before find v(vout) at=7.99m
let deviation = abs(v(vout) - before)
meas tran dev_max max deviation from=8m to=13m
let line_dev_pct = 100*dev_max/nominal
let state_level = v(xdut.xcore.xstart.state)/v(vin)
meas tran start_state_max max state_level from=8m to=13m
echo "line_dev_pct = $&line_dev_pct"
echo "start_state_max = $&start_state_max"
.endc
.end
