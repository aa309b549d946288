cowlrail range change in both directions
.include ../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE STEPPED UP AT 1 MS AND DOWN AT 8 MS
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 pwl(0 0 1m 0 1.001m 1.8 8m 1.8 8.001m 0)
rrange vrangesrc range 10k

* REGULATOR AND RESISTIVE LOAD
* The load is sized for iload at 1.8 V. With no load the output sink brings
* the output down after the step down.
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
rload vout 0 {1.8/max(iload, 1e-9)}

.control
* The start-up leaf leaves op without a unique path to regulation: a short
* transient from the supply settles the operating point first
optran 0 0 0 25u 8m 0
save v(vout) i(vsup)
tran 2u 15m 0 2u
meas tran up_final find v(vout) at=7.9m
meas tran up_peak max v(vout) from=1m to=8m
meas tran down_final find v(vout) at=15m
meas tran down_lowest min v(vout) from=8m to=15m
meas tran iin_up min i(vsup) from=1m to=8m
meas tran iin_down min i(vsup) from=8m to=15m
let up_band = abs(v(vout) - 1.8)/1.8
let down_band = abs(v(vout) - 1.2)/1.2
meas tran t_up when up_band=0.02 cross=last from=1m to=8m
meas tran t_down when down_band=0.02 cross=last from=8m to=15m
let up_overshoot_pct = 100*(up_peak - up_final)/up_final
let up_settle_ms = 1000*(t_up - 1m)
let down_undershoot_pct = 100*(down_final - down_lowest)/down_final
let down_settle_ms = 1000*(t_down - 8m)
let iin_up_ma = -1000*iin_up
let iin_down_ma = -1000*iin_down
* Peak input current over both edges
let iin_peak_ma = iin_up_ma
if iin_down_ma > iin_peak_ma
  let iin_peak_ma = iin_down_ma
end
let up_final_err_pct = 100*(up_final - 1.8)/1.8
let down_final_err_pct = 100*(down_final - 1.2)/1.2
echo "up_overshoot_pct = $&up_overshoot_pct"
echo "up_settle_ms = $&up_settle_ms"
echo "up_final_err_pct = $&up_final_err_pct"
echo "down_undershoot_pct = $&down_undershoot_pct"
echo "down_settle_ms = $&down_settle_ms"
echo "down_final_err_pct = $&down_final_err_pct"
echo "iin_up_ma = $&iin_up_ma"
echo "iin_down_ma = $&iin_down_ma"
echo "iin_peak_ma = $&iin_peak_ma"
.endc
.end
