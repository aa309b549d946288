cowlrail output sink and discharge
.include ../spice/cells/cowlrail_sink.spice

* BIAS CURRENT
* The bias mirror that feeds IB spreads over the corners, 70 nA cold on the slow
* process, 100 nA typical and 140 nA hot on the fast one. The three corners have
* distinct temperatures, so the current is chosen by temperature.
bibias ibias 0 v = temper < 0 ? 70 : (temper > 100 ? 140 : 100)

* STATIC COPY
* VOUT held at 1.3 V, X swept against REF
vina vina 0 {vdd}
vrefsrc vrefsrc 0 1.2
xrrefa vrefsrc refa 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vxa xa 0 1.2 ac 1
vouta outa 0 1.3
vdisa disa 0 0
biba iba 0 i = 1n*v(ibias)
xsinka vina 0 outa xa refa disa iba cowlrail_sink

* DISCHARGE COPY
* VOUT starts at 1.8 V on the output capacitor with the divider tap at 2/3 of it,
* and the bias turns off as DIS rises at 0.1 ms
vinb vinb 0 {vdd}
xrrefb vrefsrc refb 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vdisb disb 0 pwl(0 0 0.1m 0 0.101m {vdd})
bibb ibb 0 i = 1n*v(ibias)*(v(disb) < vdd/2 ? 1 : 0)
exb xb 0 outb 0 0.6667
vsenseb outb dutb 0
xsinkb vinb 0 dutb xb refb disb ibb cowlrail_sink
cout outb vesr 1u
resr vesr 0 0.1
.ic v(outb)=1.8

.control
* Threshold, leakage and strength from the X sweep
dc vxa 1.15 1.8 0.25m
let sink = -i(vouta)
meas dc ref_dc find v(refa) at=1.2
meas dc x_on when sink=10u cross=1
meas dc leak find sink at=1.2
meas dc strong find sink at=1.3
meas dc sink_peak max sink
let sink_threshold_mv = 1000*(x_on - ref_dc)
let sink_leak_ua = 1e6*leak
let sink_100mv_ma = 1000*strong
let sink_max_ma = 1000*sink_peak
echo "sink_threshold_mv = $&sink_threshold_mv"
echo "sink_leak_ua = $&sink_leak_ua"
echo "sink_100mv_ma = $&sink_100mv_ma"
echo "sink_max_ma = $&sink_max_ma"

* Load on the divider tap at X = REF
ac lin 1 10k 10k
let x_cap = -imag(i(vxa))/(2*pi*10k)
let x_cap_ff = 1e15*x_cap
echo "x_cap_ff = $&x_cap_ff"

* Idle current, discharge time and peak, disabled current
tran 1u 8m 0 1u
let idle = -i(vina)
let dis_supply = -i(vinb)
let discharge = i(vsenseb)
meas tran iq_avg avg idle from=10u to=100u
meas tran t_low when v(outb)=0.1 fall=1
meas tran peak max discharge from=0.1m to=8m
meas tran off_avg avg dis_supply from=7m to=8m
meas tran vout_end find v(outb) at=8m
let sink_iq_ua = 1e6*iq_avg
let discharge_ms = 1000*(t_low - 0.1m)
let discharge_peak_ma = 1000*peak
let disabled_iq_na = 1e9*off_avg
let disabled_vout_mv = 1000*vout_end
echo "sink_iq_ua = $&sink_iq_ua"
echo "discharge_ms = $&discharge_ms"
echo "discharge_peak_ma = $&discharge_peak_ma"
echo "disabled_iq_na = $&disabled_iq_na"
echo "disabled_vout_mv = $&disabled_vout_mv"
.endc
.end
