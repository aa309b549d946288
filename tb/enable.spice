cowlrail enable, shutdown and discharge
.include ../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 pwl(0 0 100u {vdd})
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* ENABLE SEQUENCE
* EN low for 5 ms, high at 5 ms, low at 12 ms for 6 ms with the load already off
* at 11.5 ms, high again at 18 ms and low for 50 us at 19 ms, during the soft
* start. Edges 10 us.
ven en 0 pwl(0 0 5m 0 5.01m 1.8 12m 1.8 12.01m 0 18m 0 18.01m 1.8 19m 1.8 19.01m 0 19.05m 0 19.06m 1.8)
xdut vin 0 ref range en vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
vload loadon 0 pwl(0 1 11.5m 1 11.51m 0 18m 0 18.01m 1)
bload vout 0 i = v(loadon)*iload*max(v(vout), 0)/(1.2*(1 + 0.5*sel18))
vnominal nominal 0 {1.2*(1 + 0.5*sel18)}

.control
save v(vout) v(nominal) i(vsup)
tran 2u 26m 0 2u uic
let nominal = v(nominal)[0]

* Shutdown current over the last millisecond of the first EN low
meas tran iin_avg avg i(vsup) from=4m to=5m
let ishdn_ua = -1e6*iin_avg

* EN rising: time to within 2%, dip below the running peak and inrush
let band = abs(v(vout) - nominal)/nominal
meas tran t_on when band=0.02 cross=last from=5m to=11.5m
let en_on_ms = 1000*(t_on - 5m)
meas tran iin_on min i(vsup) from=5m to=11.5m
let en_inrush_ma = -1000*iin_on

* EN falling at no load: time to VOUT below 0.1 V. An output still above it
* when EN rises again reads the whole 6 ms window.
let vout = v(vout)
let times = time
let points = length(vout)
let t_off = 18m
let k = points - 1
while k > 0
  if times[k] > 12m
    if times[k] < 18m
      if vout[k] < 0.1
        let t_off = times[k]
      end
    end
  end
  let k = k - 1
end
let discharge_ms = 1000*(t_off - 12m)

* EN low for 50 us during the soft start: inrush after the restart
meas tran iin_re min i(vsup) from=19m to=26m
let restart_inrush_ma = -1000*iin_re
meas tran t_re when band=0.02 cross=last from=19m to=26m
let restart_on_ms = 1000*(t_re - 19.06m)

* Dips below the running peak once VOUT has passed 10%, after the first EN
* rise and after the restart. The rise at 18 ms is cut short by the pulse.
let running = 0
let dip_on = 0
let dip_re = 0
let k = 0
while k < points
  if times[k] > 5m
    if times[k] < 11.5m
      if vout[k] > running
        let running = vout[k]
      end
      if vout[k] > 0.1*nominal
        if running - vout[k] > dip_on
          let dip_on = running - vout[k]
        end
      end
    end
  end
  if times[k] > 19.06m
    if times[k] < 19.08m
      let running = 0
    end
    if vout[k] > running
      let running = vout[k]
    end
    if vout[k] > 0.1*nominal
      if running - vout[k] > dip_re
        let dip_re = running - vout[k]
      end
    end
  end
  let k = k + 1
end
let en_dip_pct = 100*dip_on/nominal
let restart_dip_pct = 100*dip_re/nominal
echo "ishdn_ua = $&ishdn_ua"
echo "en_on_ms = $&en_on_ms"
echo "en_inrush_ma = $&en_inrush_ma"
echo "en_dip_pct = $&en_dip_pct"
echo "discharge_ms = $&discharge_ms"
echo "restart_inrush_ma = $&restart_inrush_ma"
echo "restart_on_ms = $&restart_on_ms"
echo "restart_dip_pct = $&restart_dip_pct"
.endc
.end
