cowlrail power-up
.include ../spice/cowlrail.spice
.param ramp_us=100 range_open=0 constant_load=0

* SUPPLY RAMP, REFERENCE, RANGE
vsup vsup 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
* range_open = 1 leaves the RANGE pin on 1 TOhm, as good as open
rrange vrangesrc range {10k + range_open*1e12}

* REGULATOR AND LOAD
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
* constant_load = 1 swaps the resistor for a current that holds iload above
* 0.2 V, as a converter's supply draws, and folds back below it
rload vout 0 {1.2*(1 + 0.5*sel18)/max(iload, 1e-9)/max(1 - constant_load, 1e-9)}
bload vout 0 i = constant_load*iload*min(1, max(v(vout), 0)/0.2)
vnominal nominal 0 {1.2*(1 + 0.5*sel18)}

.csparam ramp={ramp_us}
.tran 2u {ramp_us*1u + 6.5m} 0 2u uic

.control
save v(vsup) v(vout) v(nominal) i(vsup) v(xdut.xcore.refss) v(xdut.xcore.xstart.run)
run
wrdata powerup.txt v(vsup) v(vout)
let tramp = ramp*1e-6
let tend = tramp + 6.5e-3
let nominal = v(nominal)[0]
meas tran final find v(vout) at=$&tend
meas tran peak max v(vout) from=$&tramp to=$&tend
meas tran lowest min v(vout)
meas tran t_supply when v(vsup)=2.49 rise=1
let band = abs(v(vout) - final)/final
meas tran t_settled when band=0.02 cross=last
* With a slow ramp the output can settle before the supply reaches 2.49 V
let settle_ms = 1000*max(t_settled - t_supply, 0)
let overshoot_pct = 100*(peak - final)/final

* Output rise from 10% to 90% of nominal, the soft start as seen at VOUT
meas tran t_rise10 when v(vout)=$&nominal*0.1 rise=1
meas tran t_rise90 when v(vout)=$&nominal*0.9 rise=1
let rise_ms = 1000*(t_rise90 - t_rise10)

* Soft start on the reference side: REFSS from half to 95% of REF (1.2 V)
meas tran t_ref50 when v(xdut.xcore.refss)=0.6 rise=1
meas tran t_ref95 when v(xdut.xcore.refss)=1.14 rise=1
let refss_ramp_ms = 1000*(t_ref95 - t_ref50)
let final_err_pct = 100*(final - nominal)/nominal

* Largest fall below the running peak once VOUT has passed 10% of nominal
let vout = v(vout)
let points = length(vout)
let running = 0
let dip = 0
let started = 0
let k = 0
while k < points
  if vout[k] > 0.1*nominal
    let started = 1
  end
  if vout[k] > running
    let running = vout[k]
  end
  if started > 0
    if running - vout[k] > dip
      let dip = running - vout[k]
    end
  end
  let k = k + 1
end
let vout_dip_pct = 100*dip/nominal
let iin_peak_ma = -1000*vecmin(i(vsup))

* Start-up time from the lockout letting go to VOUT within 2% of nominal
let vrun = v(xdut.xcore.xstart.run)
meas tran t_run when vrun=1.0 rise=1
let band_nom = abs(v(vout) - nominal)/nominal
meas tran t_in_band when band_nom=0.02 cross=last
let startup_ms = 1000*(t_in_band - t_run)


echo "settle_ms = $&settle_ms"
echo "overshoot_pct = $&overshoot_pct"
echo "final_err_pct = $&final_err_pct"
echo "vout_min_v = $&lowest"
echo "vout_dip_pct = $&vout_dip_pct"
echo "iin_peak_ma = $&iin_peak_ma"
echo "rise_ms = $&rise_ms"
echo "refss_ramp_ms = $&refss_ramp_ms"
echo "startup_ms = $&startup_ms"
* Largest rise of VOUT in any 20 us, on a uniform 2 us grid in a plot of its own
set nominal_v = $&nominal
linearize v(vout)
let grid = v(vout)
let points = length(grid)
let rise_max = 0
let k = 0
while k < points - 10
  if grid[k + 10] - grid[k] > rise_max
    let rise_max = grid[k + 10] - grid[k]
  end
  let k = k + 1
end
let rise_max_pct = 100*rise_max/$nominal_v
echo "rise_max_pct = $&rise_max_pct"
.endc
.end
