cowlrail quiescent current after power-up
.include ../spice/cowlrail.spice

* SUPPLY RAMP, REFERENCE, RANGE
vsup vsup 0 pwl(0 0 100u {vdd})
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR AND LOAD
* A resistor is the load, so the output never has to go below ground
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
rload vout 0 {1.2*(1 + 0.5*sel18)/max(iload, 1e-9)}

* The start-up hold lets go once the soft-start node is within a PMOS threshold
* of VIN, about 10 ms at 3.6 V, and the GATE pull-up draws 16 uA until then, so
* the average is taken after 12 ms
.control
tran 2u 14m 0 2u uic
meas tran iin avg i(vsup) from=12.5m to=14m
meas tran vout_a find v(vout) at=13.5m
meas tran vout_b find v(vout) at=14m
let iq_ua = -1e6*iin
let dvout_dt_mv_per_ms = (vout_b - vout_a)/0.5
echo "iq_ua = $&iq_ua"
echo "dvout_dt_mv_per_ms = $&dvout_dt_mv_per_ms"
.endc
.end
