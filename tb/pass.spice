cowlrail pass device at its operating points
vsup vin 0 {vdd}
vsg vin gate 1.2
vsd vin vout 0.7
xpass vin gate vout cowlrail_pass

* Vsg set for 10 mA at Vsd 0.7 V, then ro from a 10 mV drain step
.control
dc vsg 0.6 2.0 1m
let drain_ma = -1e3*i(vsd)
let vsg_swept = v(vin) - v(gate)
meas dc vsg_10ma_v find vsg_swept when drain_ma=10 cross=1
alter vsg dc = $&vsg_10ma_v
op
alter vsd dc = 0.71
op
let ro_ohm = 0.01/abs(i(vsd) - op1.i(vsd))
echo "ro_ohm = $&ro_ohm"
echo "vsg_10ma_v = $&dc1.vsg_10ma_v"

* Rds,on at Vsg 1.8 V with 100 mV across
alter vsg dc = 1.8
alter vsd dc = 0.1
op
let ron_ohm = 0.1/abs(i(vsd))
echo "ron_ohm = $&ron_ohm"
.endc
.end
