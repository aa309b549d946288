cowlrail_ea DC gain alone, fed 2 uA, on a 40 pF load

* SUPPLY AND BIAS
vin vin 0 {vdd}
vsup vin vin_ea 0
iib vin ibias 2u
vhold hold 0 0

* AMPLIFIER AND LOAD
xea vin_ea 0 inp inn out ibias hold cowlrail_ea
cload out 0 40p

* DC SERVO
* A unity-gain inverter holds OUT near the pass gate's level (VIN - 1.2 V)
* through a 1e9 H inductor, so every analysis above 1 mHz sees INP open.
vinn inn 0 1.2
vtarget target 0 {vdd - 1.2}
eservo fb inn target out 1
lservo fb inp 1e9
cin inp acp 1e3
vacp acp 0 dc 0 ac 1

.control
save v(inp) v(inn) v(out) i(vsup)

* OPERATING POINT
op
let supply_ua = i(vsup)*1e6
let out_v = v(out)
let offset_mv = (v(inp) - v(inn))*1e3
echo "supply_ua = $&supply_ua"
echo "out_v = $&out_v"
echo "offset_mv = $&offset_mv"

* GAIN FROM INP
ac dec 10 1m 1
let gain = v(out)/v(inp)
meas ac dc_gain_db find vdb(gain) at=1m
.endc
.end
