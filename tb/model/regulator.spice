cowlrail model comparison: transistor output noise, 1.8 V range
.include ../../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vref vrefsrc 0 dc 1.2 ac 1
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 1.8
rrange vrangesrc range 10k

* REGULATOR AND LOAD
xdut vin 0 ref range vout cowlrail
cout vout vesr {cout}
resr vesr 0 {esr}
iload vout 0 {iload}

.control
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"

noise v(vout) vref dec 20 10 100k 1
setplot previous
wrdata regulator_noise.txt onoise_spectrum onoise_r.xrref.x0.rbody onoise_r.xrref.x0.rhead
.endc
.end
