cowlrail enable threshold and open enable
.include ../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 pwl(0 0 100u {vdd})
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* ENABLE OPEN FOR 2 MS, THEN SWEPT UP AND DOWN
* A 1 TOhm series resistor leaves EN open until 2 ms, then EN is ramped from 0 V
* to 1.5 V and back over 2 ms each way.
ven ensrc 0 pwl(0 0 2m 0 4m 1.5 6m 0)
ren ensrc en 1e12
sen ensrc en closed 0 sw_closed
vclosed closed 0 pwl(0 0 2m 0 2.001m 1)
.model sw_closed sw vt=0.5 vh=0.01 ron=1 roff=1e13
xdut vin 0 ref range en vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
rload vout 0 {1.2*(1 + 0.5*sel18)/max(iload, 1e-9)}

.control
save v(vout) v(en) v(xdut.xcore.xstart.run) v(vin)
tran 2u 6m 0 2u uic
meas tran en_open_vout_v max v(vout) from=0 to=2m
let run_level = v(xdut.xcore.xstart.run)/max(v(vin), 0.1)
meas tran t_en_on when run_level=0.5 rise=1 from=2m
meas tran t_en_off when run_level=0.5 fall=1 from=4m
meas tran en_rise_v find v(en) at=$&t_en_on
meas tran en_fall_v find v(en) at=$&t_en_off
echo "en_open_vout_v = $&en_open_vout_v"
echo "en_rise_v = $&en_rise_v"
echo "en_fall_v = $&en_fall_v"
.endc
.end
