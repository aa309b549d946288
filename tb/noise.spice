cowlrail output noise and reference attenuation
.include ../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vref vrefsrc 0 dc 1.2 ac 1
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
op
let ibias_ua = 1e6*@m.xdut.xcore.xbias.xm5b.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "ibias_ua = $&ibias_ua"

* The summary argument keeps each device's contribution
noise v(vout) vref dec 20 10 100k 1
setplot noise1
wrdata noise_vout.txt onoise_spectrum onoise_r.xrref.x0.rbody onoise_r.xrref.x0.rhead

* The reference resistor alone at its own node, which carries no DC current
* (the soft-start switch MSW and, through it, the EA gates)
noise v(ref) vref dec 20 10 100k 1
setplot noise3
wrdata noise_ref.txt onoise_r.xrref.x0.rbody onoise_r.xrref.x0.rhead
.endc
.end
