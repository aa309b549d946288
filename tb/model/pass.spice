cowlrail model parameters: pass device at the load current

* The drain sits at the 1.8 V output, and the gate source is set for the load
* current plus the divider and bleed currents.
* The drain current flows through a sense source, and a current-controlled
* voltage source turns it into a noise output of 1 V/A.
vsup vin 0 {vdd}
vsg vin gate dc 1.2 ac 1
vd drain_sense 0 1.8
vsense vout drain_sense 0
hsense sense 0 vsense 1
xpass vin gate vout cowlrail_pass
.csparam drain_target_ma = {1e3*pass_current}

.control
dc vsg 0.6 2.0 1m
let drain_ma = 1e3*i(vsense)
let vsg_swept = v(vin) - v(gate)
meas dc vsg_load find vsg_swept when drain_ma=drain_target_ma cross=1
alter vsg dc = $&vsg_load
op
let drain_ma = 1e3*i(vsense)
echo "pass_drain_ma = $&drain_ma"
echo "pass_vsg_v = $&dc1.vsg_load"

* gm and gds from small steps of gate and drain
alter vsg dc = $&dc1.vsg_load + 1m
op
let gm_ms = (i(vsense) - op1.i(vsense))/1e-3*1e3
echo "pass_gm_ms = $&gm_ms"
alter vsg dc = $&dc1.vsg_load
alter vd dc = 1.81
op
let ro_ohm = 0.01/abs(op1.i(vsense) - i(vsense))
echo "pass_ro_ohm = $&ro_ohm"

alter vd dc = 1.8
noise v(sense) vsg dec 20 1 1Meg
setplot previous
wrdata pass_noise.txt onoise_spectrum
.endc
.end
