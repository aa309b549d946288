ideal two-pole loop broken by Tian's method
* The buffer e2 keeps the two RC poles apart, so the loop gain is exactly
* A0/((1 + s/p1)(1 + s/p2)).

* LOOP
e1 a 0 0 fbi 1000
ro a out 1k
co out 0 1.59u
e2 b 0 out 0 1
rb b c 1k
cb c 0 3.3n
r1 c fbo 10k
r2 fbo 0 10k
rin fbi 0 50k

* BREAK
vinject fbo fbi dc 0 ac 1
iinject 0 fbo dc 0 ac 0

.control
* Voltage injection, then current injection
ac dec 40 1m 100meg
let v_voltage = v(fbo)
let i_voltage = i(vinject)
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1m 100meg
let v_current = v(fbo)
let i_current = i(vinject)
let loop = -1/(1 - 1/(2*(ac1.i_voltage*v_current - ac1.v_voltage*i_current) + ac1.v_voltage + i_current))
wrdata loop.txt loop
.endc
.end
