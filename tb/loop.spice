cowlrail regulation loop gain by Tian's method
.include ../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR, LOOP BROKEN BETWEEN FBO AND FBI
xdut vin 0 ref range vin vout fbo fbi cowlrail_open
vinject fbo fbi dc 0 ac 1
iinject 0 fbo dc 0 ac 0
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
op
let ibias_ua = 1e6*@m.xdut.xbias.xm5b.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "ibias_ua = $&ibias_ua"

* Voltage injection, then current injection
ac dec 40 1m 100meg
let v_voltage = v(fbo)
let i_voltage = i(vinject)
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1m 100meg
let v_current = v(fbo)
let i_current = i(vinject)
let loop = -1/(1 - 1/(2*(ac1.i_voltage*v_current - ac1.v_voltage*i_current) + ac1.v_voltage + i_current))
wrdata loop.txt loop
.endc
.end
