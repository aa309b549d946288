cowlrail load step just after the soft start
.include ../spice/cowlrail.spice

* SUPPLY, REFERENCE, RANGE
vsup vsup 0 pwl(0 0 100u {vdd})
rsup vsup vin 0.1
vref vrefsrc 0 1.2
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
vrange vrangesrc 0 {1.8*sel18}
rrange vrangesrc range 10k

* REGULATOR AND LOAD
* The timer node counts seconds from REFSS passing 95% of REF, and the load
* steps from 0.1 mA to 20 mA in 1 us once it reads 0.5 ms.
xdut vin 0 ref range vin vout cowlrail
cout vout vesr 1u
resr vesr 0 0.1
btimer 0 timer i = 0.5*(1 + tanh((v(xdut.xcore.refss) - 1.14)*1000))
ctimer timer 0 1
bload vout 0 i = (1e-4 + 19.9e-3*min(max((v(timer) - 0.5e-3)/1e-6, 0), 1))*max(v(vout), 0)/(1.2*(1 + 0.5*sel18))
vnominal nominal 0 {1.2*(1 + 0.5*sel18)}

.control
save v(vout) v(timer) v(nominal) v(xdut.xcore.refss)
tran 2u 9m 0 2u uic
let nominal = v(nominal)[0]
meas tran t_step when v(timer)=0.5m rise=1
meas tran before find v(vout) at=$&t_step
let t_end = t_step + 1m
meas tran droop_low min v(vout) from=$&t_step to=$&t_end
let droop_pct = 100*(before - droop_low)/nominal
let step_ms = 1000*t_step
echo "droop_pct = $&droop_pct"
echo "step_ms = $&step_ms"
.endc
.end
