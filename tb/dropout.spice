cowlrail dropout
.include ../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR AND LOAD
xdut vin 0 ref range vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
iload vout 0 {iload}

* The sweep starts from the 3.3 V operating point and walks the input down.
* Every point needs gmin stepping, so the step is 10 mV and the 2% point is
* interpolated between points.
.control
dc vsup 3.3 1.6 -0.01
let headroom = v(vin) - v(vout)
meas dc vout_start find v(vout) at=3.3
let limit = 0.98*vout_start
meas dc vin_dropout find v(vin) when v(vout)=limit fall=1
meas dc vdo find headroom when v(vout)=limit fall=1
let vdo_mv = 1000*vdo
echo "vdo_mv = $&vdo_mv"
echo "vin_dropout_v = $&vin_dropout"
.endc
.end
