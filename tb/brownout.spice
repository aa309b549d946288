cowlrail input dip from 3.3 V
.include ../spice/cowlrail.spice
.param dip_v=1.5

* SUPPLY DIPPED AT 8 MS FOR 200 US WITH 10 US EDGES, REFERENCE, RANGE
vsup vsup 0 pwl(0 0 100u 3.3 8m 3.3 8.01m {dip_v} 8.21m {dip_v} 8.22m 3.3)
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR AND LOAD
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
rload vout 0 {1.2*(1 + 0.5*sel18)/max(iload, 1e-9)}
vnominal nominal 0 {1.2*(1 + 0.5*sel18)}

.control
save v(vsup) v(vout) v(nominal) i(vsup)
tran 2u 16m 0 2u uic
let nominal = v(nominal)[0]
meas tran before find v(vout) at=7.99m
let deviation = abs(v(vout) - before)
meas tran dev_max max deviation from=8m to=16m
let line_dev_pct = 100*dev_max/nominal

* Restart once the input is back at 8.22 ms
meas tran restart_peak max v(vout) from=8.22m to=16m
meas tran iin_min min i(vsup) from=8.22m to=16m
let band = abs(v(vout) - nominal)/nominal
* Time back within 2%: the last sample outside the band after 8.22 ms; an
* output that never left the band restarts in no time, one never back in it
* reads the length of the run
let band_v = band
let band_t = time
let t_back = 8.22m
let k = 0
while k < length(band_v)
  if band_t[k] > 8.22m
    if band_v[k] > 0.02
      let t_back = band_t[k]
    end
  end
  let k = k + 1
end
let restart_ms = 1000*(t_back - 8.22m)
let brown_over_pct = 100*(restart_peak - nominal)/nominal
* No rise above the reference value counts as no overshoot
if brown_over_pct < 0
  let brown_over_pct = 0
end
let iin_peak_ma = -1000*iin_min

* Largest fall below the running peak during the restart, from the output's
* lowest point after the dip once it has passed 10% of nominal
let vout = v(vout)
let times = time
let points = length(vout)
let vout_low = vout[points - 1]
let t_low = times[points - 1]
let k = 0
while k < points
  if times[k] >= 8.01m
    if vout[k] < vout_low
      let vout_low = vout[k]
      let t_low = times[k]
    end
  end
  let k = k + 1
end
let running = 0
let dip = 0
let started = 0
let k = 0
while k < points
  if times[k] >= t_low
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
  end
  let k = k + 1
end
let vout_dip_pct = 100*dip/nominal
echo "line_dev_pct = $&line_dev_pct"
echo "restart_ms = $&restart_ms"
echo "brown_over_pct = $&brown_over_pct"
echo "iin_peak_ma = $&iin_peak_ma"
echo "vout_dip_pct = $&vout_dip_pct"
* Largest rise of VOUT in any 20 us once VIN is back, on a uniform 2 us grid in
* a plot of its own
set nominal_v = $&nominal
linearize v(vout)
let grid = v(vout)
let grid_t = time
let points = length(grid)
let rise_max = 0
let k = 0
while k < points - 10
  if grid_t[k] >= 8.22m
    if grid[k + 10] - grid[k] > rise_max
      let rise_max = grid[k + 10] - grid[k]
    end
  end
  let k = k + 1
end
let rise_max_pct = 100*rise_max/$nominal_v
echo "rise_max_pct = $&rise_max_pct"
.endc
.end
