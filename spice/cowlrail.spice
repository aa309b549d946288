* cowlrail top level

* WIRE LOADS
* Estimated from the floorplan: the pass device sits about 400 um from the error
* amplifier, the feedback core is one block, and the bias lines run about 300 um.
* At roughly 0.15 fF/um for a minimum met2 line over field and met1, GATE gets
* 80 fF, the bias and start-up lines (REFSS, HOLD, FBEA) 50 fF, and the nets inside
* the core 20 fF. Every net here runs between blocks, so it keeps its estimate
* with the leaves drawn; the nets inside a drawn leaf come from its extraction.

.subckt cowlrail_open VIN VSS REF RANGE EN VOUT FBO FBI
xpass VIN GATE VOUT cowlrail_pass
xea VIN VSS FBEA REF GATE IBEA HOLD cowlrail_ea
xaux VIN VSS X N FBO IBAUX cowlrail_aux
xfbnet VOUT X FBO N RANGEB VSS cowlrail_fbnet
xbias VIN VSS RANGE OFF IBEA IBAUX IBSK RANGEB IBST IBRG cowlrail_bias
xstart VIN VSS REF EN RANGEB X N FBO FBI IBAUX VOUT GATE LIMIT IBST IBRG REFSS HOLD FBEA OFF cowlrail_start
xilim VIN VSS GATE VOUT LIMIT cowlrail_ilim
xsink VIN VSS VOUT X REF OFF IBSK cowlrail_sink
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
cwlimit LIMIT VSS 50f
cwoff OFF VSS 50f
cwibst IBST VSS 50f
cwibrg IBRG VSS 50f
cwibsk IBSK VSS 50f
.ends cowlrail_open

.subckt cowlrail VIN VSS REF RANGE EN VOUT
xcore VIN VSS REF RANGE EN VOUT FB FB cowlrail_open
.ends cowlrail
