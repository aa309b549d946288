cowlrail supply rejection
.include ../spice/cowlrail.spice

* SUPPLY WITH AC RIPPLE, REFERENCE, RANGE
vsup vsup 0 dc {vdd} ac 1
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

.control
* The start-up leaf leaves op without a unique path to regulation: a short
* transient from the supply settles the operating point first
optran 0 0 0 25u 8m 0
save v(vin) v(vout) v(ref) v(xdut.fb) v(xdut.xcore.x)
op
let ibias_ua = 1e6*@m.xdut.xcore.xbias.xm5b.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "ibias_ua = $&ibias_ua"
ac dec 20 1 10meg
let rejection = -20*log10(mag(v(vout)/v(vin)))
wrdata psrr.txt rejection
meas ac psrr_db find rejection at=10k
meas ac psrr_10hz_db find rejection at=10
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k

* Where the supply error enters: the auxiliary amplifier (FB against X) and
* the error amplifier (FB against REF), each over VIN
let aux_error = -20*log10(mag((v(xdut.fb) - v(xdut.xcore.x))/v(vin)))
let ea_error = -20*log10(mag((v(xdut.fb) - v(ref))/v(vin)))
meas ac aux_error_10hz_db find aux_error at=10
meas ac ea_error_10hz_db find ea_error at=10
meas ac ea_error_1k_db find ea_error at=1k
.endc
.end
