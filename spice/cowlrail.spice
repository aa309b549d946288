* cowlrail top level

* WIRE LOADS
* Estimated from the floorplan: the pass device sits about 400 um from the error
* amplifier, the feedback core is one block, and the bias lines run about 300 um.
* At roughly 0.15 fF/um for a minimum met2 line over field and met1, GATE gets
* 80 fF, the bias and start-up lines (REFSS, HOLD, FBEA) 50 fF, and the nets inside
* the core 20 fF. Every net here runs between blocks, so it keeps its estimate
* with the leaves drawn; the nets inside a drawn leaf come from its extraction.

.subckt cowlrail_open VIN VSS REF RANGE VOUT FBO FBI
xpass VIN GATE VOUT cowlrail_pass
xea VIN VSS FBEA REFSS GATE IBEA HOLD cowlrail_ea
xaux VIN VSS X N FBO IBAUX cowlrail_aux
xfbnet VOUT X FBO N RANGEB VSS cowlrail_fbnet
xbias VIN VSS RANGE IBEA IBAUX VOUT RANGEB REF REFSS HOLD FBI X FBEA GATE cowlrail_bias
cwgate GATE VSS 80f
cwibea IBEA VSS 50f
cwibaux IBAUX VSS 50f
cwrangeb RANGEB VSS 50f
cwref REF VSS 20f
cwx X VSS 20f
cwn N VSS 20f
cwfbo FBO VSS 20f
cwfbi FBI VSS 20f
cwrefss REFSS VSS 50f
cwhold HOLD VSS 50f
cwfbea FBEA VSS 50f
.ends cowlrail_open

.subckt cowlrail VIN VSS REF RANGE VOUT
xcore VIN VSS REF RANGE VOUT FB FB cowlrail_open
.ends cowlrail
