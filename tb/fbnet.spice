cowlrail feedback network divider ratio and boost on the 1.8 V range
* FBO is driven as the auxiliary amplifier drives it, so V(FBO)/V(N) at
* 100 kHz is the boost A_fb = 1 + C4/C3 with the network's own parasitics.
vout vout 0 dc 1.8
vfbo fbo 0 dc 1.2 ac 1
vrangeb rangeb 0 0
xdut vout x fbo n rangeb 0 cowlrail_fbnet

* WIRE LOADS
cwx x 0 20f
cwn n 0 20f

.control
op
let divider_ratio = v(x)/v(vout)
echo "divider_ratio = $&divider_ratio"

ac lin 1 100k 100k
let afb = mag(v(fbo)/v(n))
echo "afb = $&afb"
.endc
.end
