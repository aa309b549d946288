cowlrail auxiliary amplifier loop gain by Tian's method
* The auxiliary loop is taken out of the regulation loop: VOUT is held by a
* source, and the loop is broken between the network's N node and the
* amplifier's INN gate. The error amplifier stays as its load. The pass device
* loads the open error amplifier with its drain on VIN, because a railed gate
* would otherwise pull amperes through the supply resistor.
.include ../spice/cowlrail.spice
.param sel18=1

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* BLOCKS AROUND THE AUXILIARY LOOP, BROKEN AT N
vout vout 0 {1.2*(1 + 0.5*sel18)}
xpass vin gate vin cowlrail_pass
vhold hold 0 0
xea vin 0 fbo ref gate ibea hold cowlrail_ea
xaux vin 0 x inn fbo ibaux cowlrail_aux
xfbnet vout x fbo n rangeb 0 cowlrail_fbnet
xbias vin 0 range 0 ibea ibaux ibsk rangeb ibst ibrg cowlrail_bias
cwgate gate 0 80f
cwibea ibea 0 50f
cwibaux ibaux 0 50f
cwrangeb rangeb 0 50f
cwref ref 0 20f
cwx x 0 20f
cwn n 0 20f
cwfbo fbo 0 40f
vinject n inn dc 0 ac 1
iinject 0 n dc 0 ac 0

.control
op
let ibias_ua = 1e6*@m.xbias.xm6b.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "ibias_ua = $&ibias_ua"

* Voltage injection, then current injection
ac dec 40 1 1g
let v_voltage = v(n)
let i_voltage = i(vinject)
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1 1g
let v_current = v(n)
let i_current = i(vinject)
let loop = -1/(1 - 1/(2*(ac1.i_voltage*v_current - ac1.v_voltage*i_current) + ac1.v_voltage + i_current))
wrdata loop.txt loop
.endc
.end
