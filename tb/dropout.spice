cowlrail dropout
.include ../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 pwl(0 3.3 0.2m 3.3 17.2m 1.6)
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR AND LOAD
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
* The load folds back below 0.1 V, so the transient that finds the operating
* point starts from 0 V, where a plain current source would pull VOUT below
* ground; at the output voltage it is the plain source (tanh = 1)
bload vout 0 i=iload*tanh(max(v(vout), 0)/0.1)

* A slow transient ramp stands in for a .dc sweep: with the soft-start nodes
* every .dc point fell back to gmin stepping and the sweep took minutes. At
* 0.1 V/ms the 1 uF draws 0.1 mA, against the 20 mA load.
.control
* The start-up leaf leaves op without a unique path to regulation: a short
* transient from the supply settles the operating point first
optran 0 0 0 25u 8m 0
tran 10u 17.2m
let headroom = v(vin) - v(vout)
meas tran vout_start find v(vout) at=0.2m
let limit = 0.98*vout_start
meas tran vin_dropout find v(vin) when v(vout)=limit fall=1
meas tran vdo find headroom when v(vout)=limit fall=1
let vdo_mv = 1000*vdo
echo "vdo_mv = $&vdo_mv"
echo "vin_dropout_v = $&vin_dropout"
.endc
.end
