cowlrail model parameters: bench reference resistor noise

* The same 150 kOhm res_high_po as the regulator benches, with no DC current
vref vrefsrc 0 dc 1.2 ac 1
xrref vrefsrc ref 0 sky130_fd_pr__res_high_po_0p35 L=149.3
cref ref 0 20f

.control
op
noise v(ref) vref dec 20 1 1Meg
setplot previous
wrdata reference_noise.txt onoise_spectrum
.endc
.end
