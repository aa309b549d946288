# cowlrail

cowlrail is a low-noise LDO regulator IP for SKY130 (sky130A). It supplies the
converters and front ends of a portable signal-processing chip with 1.2 V or
1.8 V, selected by the RANGE pin, from a 2.5 V to 3.6 V input over -40 C to
125 C, into an external 1 uF capacitor with 100 mOhm ESR.

Its noise comes from an active feedback network. An auxiliary amplifier
multiplies the feedback factor by 1 + C4/C3 = 5 between about 1 kHz and the
auxiliary loop's bandwidth, while the divider alone sets the DC ratio. The
reference and error amplifier noise then reach the output divided by about 5
instead of multiplied by 1.5.

## Block diagram

```
 VIN ──┬──────────────┬───────────────┬──────────────────────────┐
       │              │               │                    cowlrail_pass
  cowlrail_bias   cowlrail_start  cowlrail_ea                 S ┤ PMOS 8 mm / 1 um
   IBEA, IBAUX,    EN, lockout     INN ◄── REF   OUT ── GATE ──G ┤
   IBSK, IBST,     REFSS ramp      INP ◄── FBEA                D ┤
   IBRG            state, HOLD     HOLD                          └──┬── VOUT ── 1 uF + 100 mOhm
   RANGE ─► RANGEB start-up amp ──────────────────► GATE            │
       ▲ OFF       FB switch ──► FBEA                               │
       └────────── OFF                cowlrail_ilim: GATE ◄─ LIMIT  │
                   LIMIT ◄────────── replica of the pass            │
                                      cowlrail_sink: VOUT ─ VSS ────┤
       cowlrail_aux  OUT ── FBO = FB                                │
        INP ◄── X    INN ◄── N                                      │
       cowlrail_fbnet:  R1 ∥ C_B ∥ range switch  VOUT ─ X ──────────┘
                        R2                       X ─ VSS
                        R3 ∥ C3                  FBO ─ N
                        C4                       N ─ VSS
```

## Blocks

The bias, the error amplifier, the auxiliary amplifier, the feedback network
and the pass device are xschem leaf schematics in `xschem/`. The start-up,
current-limit and sink leaves are hand-written SPICE subcircuits in
`spice/cells/`. Each carries the reason for each size beside the device. The
level above is `spice/cowlrail.spice`: `cowlrail` and `cowlrail_open`, which
splits the feedback point into FBO and FBI for loop measurements and carries
the estimated wire loads of the nets between blocks.

| Cell | Ports | Topology |
|---|---|---|
| cowlrail_pass | VIN GATE VOUT | common-source PMOS, pfet_g5v0d10v5 8000 um / 1 um in 400 fingers |
| cowlrail_ea | VIN VSS INP INN OUT IBIAS HOLD | current-mirror OTA with an NMOS input pair, cascoded mirrors and asymmetric Miller compensation (R_x 3.2 MOhm, C_c 41 pF), about 46 uA; a droop pull-down on OUT that is off in regulation and held off while HOLD is high |
| cowlrail_aux | VIN VSS INP INN OUT IBIAS | telescopic cascode OTA with an NMOS input pair and a low-voltage cascode PMOS mirror, 41 uA tail |
| cowlrail_fbnet | VOUT X FBO N RANGEB VSS | resistive divider (R1 100 kOhm, R2 200 kOhm) with speed-up capacitor C_B 149 pF and a native range switch across R1, and the boost network R3 4.4 MOhm with C3 and C4 as 22 and 88 MIM units; 192 units of 30 um x 30 um in all |
| cowlrail_bias | VIN VSS RANGE OFF IBEA IBAUX IBSK RANGEB IBST IBRG | weak-inversion beta multiplier (constant gm) with self-cascode PMOS mirrors and a start-up branch, switched off by OFF; ratioed RANGE inverter with a 0.2 uA pull-down |
| cowlrail_start | VIN VSS REF EN RANGEB X N FBO FB IBAUX VOUT GATE LIMIT IBST IBRG REFSS HOLD FBEA OFF | EN input with a weak pull-down; input lockout (13 MOhm poly divider with switched hysteresis, REF-biased comparator, headroom detector); start-up state kept as REFSS below REF, read by a comparator with hysteresis once the state clears; soft-start ramp from a native follower on REF; PI start-up amplifier (PMOS pair, integrator with zero) driving GATE through a 1:250 diode mirror; feedback switch; range-edge blanking of the droop pull-down; 225 kOhm bleed on VOUT |
| cowlrail_ilim | VIN VSS GATE VOUT LIMIT | replica current limit: one finger of the pass device into a sense resistor, an NMOS threshold with a dead-zone mirror that pulls GATE up, and a LIMIT flag; VOUT is not connected |
| cowlrail_sink | VIN VSS VOUT X REF DIS IB | comparator-gated NMOS sink (X against REF, about 20 mV offset) and an enable discharge device on VOUT |

| Pin | Direction | Meaning |
|---|---|---|
| VIN | supply | 2.5 V to 3.6 V; the lockout releases at most 2.35 V rising and holds above 1.7 V falling |
| VSS | ground | |
| REF | input | 1.2 V reference; no DC current, loaded by the comparators and the EA gates |
| RANGE | input | high (1.6 V to VIN) selects 1.8 V, low (at most 0.4 V) or open selects 1.2 V |
| EN | input | high (at least 1.1 V) enables; low (at most 0.4 V) or open disables and discharges VOUT |
| VOUT | output | 1.2 V or 1.8 V, 0 to 20 mA, 1 uF with 100 mOhm ESR |

Every device on VIN is a 5 V device, every resistor is res_high_po and every
capacitor is kit MIM.

The asymmetric compensation makes M5 of the error amplifier look like a diode
through C_c above the zero, so the amplifier alone cannot pull the pass gate
down fast enough for a 20 mA load step. A droop pull-down inside cowlrail_ea
compares level-shifted copies of INP and INN in a native and PMOS stack against
a replica. Its current grows exponentially once FB falls more than a few tens
of mV below REF, and after a 1 uA subtraction a 1:100 mirror pulls milliamperes
out of GATE. At rest the stack carries less than half of the subtracted
current, so the path is off and leaves the loop's small-signal figures
unchanged. Either edge of RANGEB blanks it for about 1.5 ms, because the
divider step on a range change would otherwise turn it fully on.

### Start-up and protection

While VIN is below the lockout threshold or EN is low, OFF turns the bias off,
the pass device is held off, REFSS is discharged and the discharge device in
cowlrail_sink pulls VOUT to 0 V. Once both let go, a delay of about 0.2 ms lets
the error amplifier's bias settle while GATE is parked at the pass device's
threshold, and then REFSS ramps from 0 V at about 0.35 V/ms.

The start-up state is REFSS below REF. A comparator clears it once REFSS is
about 3 mV above REF, and sets it again only about 30 mV below REF. While it
is set, the start-up amplifier
integrates X against REFSS and drives GATE through a diode that mirrors 1:250
into the pass device, so VOUT follows the ramp from 0 V. The error amplifier
reads REF on both inputs, the droop pull-down is off (HOLD) and the auxiliary
amplifier is off with its output and N held at X. When REFSS passes REF the
state clears, the EA reads X for about 50 us while the auxiliary loop wakes,
and then FB. REFSS then charges on to VIN, so no input change inside 2.5 V to
3.6 V can set the state again.

The current limit senses a replica finger of the pass device. Above about
33 mA at tt it pulls GATE up and raises LIMIT. LIMIT drains REFSS towards REF
with about 3 uA, and once the state is set REFSS follows X down, so the
release after a short is a soft start from where VOUT sits. In the start-up
state REFSS may lead X by one NMOS threshold at most, which keeps a short
during the soft start from ending above the ramp.

In regulation the sink turns on only while X sits more than about 20 mV above
REF, beyond the loop's own error, and pulls the output back after a load
release.

## Layout

The error amplifier, the auxiliary amplifier and the feedback network are
drawn, each by one Magic Tcl script in `layout/` that uses Magic's device
generators. `make layout` writes the GDS into `build/layout/`, and `signoff run`
on `signoff/cowlrail_ea.toml`, `signoff/cowlrail_aux.toml` and
`signoff/cowlrail_fbnet.toml` checks each leaf in the kit's KLayout DRC deck,
in Magic's full rules and in Netgen LVS, and extracts its capacitance. In
`signoff/cowlrail.toml` those three leaves are replaced by their extracted
netlists, so every row of the regulator below is judged with the extracted
core. The pass device, the bias and the start-up, current-limit and sink
leaves stay schematic.

| Cell | Area | Matching |
|---|---|---|
| cowlrail_ea | 81,608 um2 | common-centroid input pair and mirrors with dummies |
| cowlrail_aux | 53,933 um2 | common-centroid input pair and mirror with dummies |
| cowlrail_fbnet | 295,832 um2 | interleaved R1 and R2 segments, common-centroid C3 and C4 array with C_B beside it |

`make plots` draws these from the GDS with KLayout.

![cowlrail_ea](doc/cowlrail_ea.png)
![cowlrail_aux](doc/cowlrail_aux.png)
![cowlrail_fbnet](doc/cowlrail_fbnet.png)

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit
e725093 (`signoff run` on each configuration in `signoff/`), at tt (3.3 V,
27 C), ss_cold (ss, 2.5 V, -40 C, high R and C) and ff_hot (ff, 3.6 V, 125 C,
low R and C). `make tables` wrote the table from that run's figures. Where a
row runs several loads, ranges, ramps or mismatch samples, a cell gives the
least and greatest value at that corner. A blank cell is a corner that the
row does not run, with the reason in its configuration.

The view column is what `signoff` recorded as simulated. In the regulator's
rows (configuration `cowlrail`) the error amplifier, the auxiliary amplifier
and the feedback network are the netlists that Magic extracted from the drawn
leaves (capacitance only), and the pass device, the bias and the start-up,
current-limit and sink leaves are schematic; `signoff` reads such a row as
"met on the schematic" because five leaves have no layout. A status of
"missed, open" is a row listed in `signoff/pending`.

<!-- results table: generated by scripts/results_table.tcl from the CI run of commit e725093 (.ci/run on a clean clone); rerun it, do not edit -->
| Row | Limit | Unit | tt | ss_cold | ff_hot | Configuration | Status |
|---|---|---|---|---|---|---|---|
| noise | at most 60 | uVrms | 17.91 | 15.75 | 20.73 | cowlrail | met |
| ref_ratio | at most 0.4 |  | 0.2267 |  |  | cowlrail | met |
| phase_margin | at least 45 | deg | 57.76 to 66.72 | 52.26 to 71.4 | 62.2 to 65.11 | cowlrail | met |
| dropout | at most 300 | mV |  | 158.7 |  | cowlrail | met |
| psrr | at least 40 | dB | 47.16 | 48.47 | 45.53 | cowlrail | met |
| iq | at most 120 | uA | 108.1 |  |  | cowlrail | met |
| noise_stretch | at most 30 | uVrms | 17.91 | 15.75 | 20.73 | cowlrail | met |
| model_agreement | at most 20 | % | 3.031 | 2.936 | 3.12 | cowlrail | met |
| regulation_typical | at least -1, at most 1 | % | -0.3417 to 0.5287 |  |  | cowlrail | met |
| regulation | at least -2, at most 2 | % | -0.008049 to 0.02639 | -0.09509 to 0.04932 | -0.01849 to 0.0249 | cowlrail | met |
| aux_phase_margin | at least 45 | deg | 86.69 | 87.01 | 86.3 | cowlrail | met |
| startup_time | at most 10 | ms | 3.593 to 3.598 | 4.653 to 4.659 | 2.937 to 2.942 | cowlrail | met |
| startup_overshoot | at most 5 | % | 0.4748 to 0.6793 | 0.5044 to 0.6345 | 0.4192 to 0.6436 | cowlrail | met |
| bias_startup | at most 200 | us | 0 to 1.288 | 0 to 1.235 | 0 to 1.457 | cowlrail | met |
| aux_dc_gain | at least 60 | dB | 92.88 | 92.21 | 87.46 | cowlrail | met |
| aux_supply_rejection_10hz | at least 70 | dB | 94.46 | 92.44 | 91.01 | cowlrail | met |
| aux_supply_rejection_1k | at least 70 | dB | 89.09 | 89.24 | 84.82 | cowlrail | met |
| loop_polarity | at least -30, at most 30 | deg | -0.1623 to -0.1289 | -0.213 to -0.1836 | -0.09152 to -0.0555 | cowlrail | met |
| phase_margin_no_load | at least 45 | deg | 54.86 to 56.95 | 55.51 to 57.15 | 52.75 to 53.65 | cowlrail | met |
| loop_valley_margin | at least 10 | deg | 11.55 to 59.36 | 12 to 54.07 | 15.3 to 65.11 | cowlrail | met |
| startup_final | at least -2, at most 2 | % | -0.01106 to 0.03983 | -0.005 to 0.04575 | -0.02478 to 0.03658 | cowlrail | met |
| startup_dip | at most 1 | % | 0.5133 to 0.7219 | 0.4429 to 0.9761 | 0.421 to 0.677 | cowlrail | met |
| startup_inrush | at most 40 | mA | 11.07 to 11.77 | 10.81 to 11.43 | 11.16 to 12.46 | cowlrail | met |
| startup_inrush_20ma | at most 40 | mA | 21.36 to 21.76 | 20.84 to 20.89 | 21.52 to 21.99 | cowlrail | met |
| startup_constant_load | at most 5 | ms | 3.597 to 3.601 | 4.667 to 4.671 | 2.955 to 2.958 | cowlrail | met |
| startup_soft_start | at least 1, at most 2.5 | ms | 1.582 to 1.593 | 2.055 to 2.073 | 1.298 to 1.308 | cowlrail | met |
| startup_rise_max | at most 5 | % | 1.568 to 1.934 | 1.788 to 2.377 | 0.9993 to 1.284 | cowlrail | met |
| startup_from_lockout | at most 5 | ms | 3.568 to 3.609 | 4.622 to 4.683 | 2.932 to 2.953 | cowlrail | met |
| startup_open_range | at least -2, at most 2 | % | 0.02783 | 0.04642 | 0.02 | cowlrail | met |
| psrr_10hz | at least 55 | dB | 81.73 | 76.93 | 80.71 | cowlrail | met |
| psrr_10hz_low_supply | at least 55 | dB | 76.82 | 76.93 | 70.4 | cowlrail | met |
| psrr_1k | at least 55 | dB | 59.98 | 58.69 | 59.87 | cowlrail | met |
| psrr_1k_low_supply | at least 55 | dB | 59.22 | 58.69 | 58.64 | cowlrail | met |
| bias_final | at least -2, at most 2 | % | -0.001298 | 0.002884 to 0.003165 | -0.0002789 to -0.000244 | cowlrail | met |
| bias_supply_sensitivity_ea | at most 5 | %/V | 2.156 | 2.58 | 1.93 | cowlrail | met |
| bias_supply_sensitivity_aux | at most 5 | %/V | 2.156 | 2.58 | 1.93 | cowlrail | met |
| rangeb_low | at most 0.1 | V | 0.002668 | 0.001601 | 0.004786 | cowlrail | met |
| rangeb_high | at least 1.9 | V | 2 | 2 | 1.995 | cowlrail | met |
| bias_own_current | at most 6 | uA | 2.361 | 1.76 | 3.288 | cowlrail | met |
| pass_ro | at least 600 | Ohm | 727.7 | 743.7 | 698.7 | cowlrail | met |
| pass_ron | at most 10 | Ohm | 4.282 | 4.073 | 4.674 | cowlrail | met |
| reference_resistor | at least 48.8, at most 50.8 | nV/rtHz | 49.78 |  |  | cowlrail | met |
| fbnet_switch_noise | at most 1 | uVrms | 3.135e-5 | 2.826e-5 | 3.358e-5 | cowlrail | met |
| ea_dc_gain | at least 60 | dB | 78.92 | 79.52 | 75.75 | cowlrail | met |
| ea_pole | at most 50 | Hz | 0.3724 | 0.2789 | 0.6713 | cowlrail | met |
| ea_zero | at least 1000, at most 5000 | Hz | 2296 | 1948 | 2725 | cowlrail | met |
| ea_mid_gain | at least 1.2, at most 2 |  | 1.461 | 1.385 | 1.538 | cowlrail | met |
| ea_rout_mid | at most 6 | kOhm | 5.248 | 5.529 | 5.069 | cowlrail | met |
| ea_input_symmetry | at least -10, at most 10 | % | -2.028 | -2.704 | -1.421 | cowlrail | met |
| ea_noise_white | at most 40 | nV/rtHz | 34.84 | 32.58 | 38.28 | cowlrail | met |
| ea_noise_flicker | at most 700 | nV/rtHz | 455.9 | 412.5 | 512.7 | cowlrail | met |
| range_up_overshoot | at most 5 | % | 0 to 0.0001111 | 5.556e-05 to 0.0004445 | 5.556e-05 to 0.431 | cowlrail | met |
| range_up_settle | at most 10 | ms | 0.05441 to 0.9914 | 0.06763 to 1.329 | 0.1885 to 0.6932 | cowlrail | met |
| range_down_undershoot | at most 5 | % | 0 to 0.3704 | 0 to 0.07873 | 0 to 0.3423 | cowlrail | met |
| range_down_settle | at most 5 | ms | 0.02942 to 0.8947 | 0.02929 to 0.1211 | 0.2307 to 1.661 | cowlrail | met |
| range_inrush | at most 40 | mA | 11.81 to 34.09 | 9.417 to 32.64 | 14.65 to 32.68 | cowlrail | met |
| load_step_droop | at most 5 | % | 2.78 to 4.017 | 2.894 to 4.428 | 3.309 to 4.034 | cowlrail | met |
| load_step_overshoot | at most 5 | % | 2.138 to 3.107 | 2.174 to 3.199 | 2.373 to 3.287 | cowlrail | met |
| load_step_zero_undershoot | at most 1 | % | 0.38 to 0.5362 | 0.07382 to 0.1727 | 0.3439 to 0.392 | cowlrail | met |
| iq_every_corner | at most 160 | uA | 108.1 | 79.27 | 150.5 | cowlrail | met |
| regulation_mismatch_corners | at least -2, at most 2 | % |  | -0.3432 to 0.5381 | -0.3424 to 0.5215 | cowlrail | met |
| phase_margin_mismatch | at least 45 | deg |  | 51.5 to 54.88 | 62.58 to 65.43 | cowlrail | met |
| noise_mismatch | at most 60 | uVrms |  | 15.65 to 15.9 | 20.66 to 20.84 | cowlrail | met |
| psrr_10hz_mismatch | at least 55 | dB |  | 76.19 to 78.5 | 80.25 to 84.07 | cowlrail | met |
| iq_mismatch | at most 160 | uA |  | 75.45 to 82.14 | 145.8 to 153.7 | cowlrail | met |
| holdstep_droop | at most 5 | % | 2.502 to 3.542 | 2.496 to 4.139 | 3.215 to 3.942 | cowlrail | met |
| line_step_deviation | at most 1 | % | 0.06432 to 0.2258 | 0.06856 to 0.2262 | 0.07187 to 0.2313 | cowlrail | met |
| line_step_start_state | at most 0.1 |  | 1.811e-06 to 1.33e-05 | 2.103e-06 to 1.259e-05 | 1.195e-06 to 0.0001072 | cowlrail | met |
| brownout_dip | at most 1 | % | 0.5198 to 2.322 | 0.5187 to 2.958 | 0.4251 to 0.6341 | cowlrail | missed, open |
| brownout_inrush | at most 40 | mA | 11.69 to 11.76 | 11.02 to 11.13 | 11.33 to 11.83 | cowlrail | met |
| brownout_overshoot | at most 5 | % | 0.5004 to 0.6463 | 0.4726 to 0.6098 | 0.4454 to 0.6159 | cowlrail | met |
| brownout_restart | at most 5 | ms | 3.598 to 3.599 | 4.666 to 4.672 | 2.939 to 2.944 | cowlrail | met |
| brownout_rise | at most 5 | % | 3.221 to 4.081 | 3.671 to 4.212 | 1.917 to 3.038 | cowlrail | met |
| brownout_line | at most 1 | % | 0.2231 to 0.2377 | 0.2194 to 0.2303 | 0.2438 to 0.2545 | cowlrail | met |
| uvlo_rise | at most 2.35 | V | 2.177 to 2.177 | 2.172 to 2.172 | 2.184 to 2.184 | cowlrail | met |
| uvlo_fall | at least 1.7, at most 2.0 | V | 1.893 to 1.894 | 1.888 to 1.889 | 1.9 to 1.901 | cowlrail | met |
| uvlo_hysteresis | at least 100 | mV | 282.5 to 283.6 | 283.3 to 284 | 283.5 to 284 | cowlrail | met |
| uvlo_overshoot | at most 5 | % | 0.5225 to 0.6192 | 0.4178 to 0.5749 | 0.5057 to 0.5985 | cowlrail | met |
| uvlo_rise_mismatch | at most 2.35 | V |  | 2.15 to 2.179 | 2.155 to 2.192 | cowlrail | met |
| uvlo_fall_mismatch | at least 1.7, at most 2.0 | V |  | 1.87 to 1.894 | 1.881 to 1.907 | cowlrail | met |
| uvlo_hysteresis_mismatch | at least 100 | mV |  | 280.5 to 285 | 273.8 to 285.1 | cowlrail | met |
| uvlo_overshoot_mismatch | at most 5 | % |  | 0.1213 to 1.153 | 0.1392 to 1.221 | cowlrail | met |
| shutdown_current | at most 1 | uA | 0.001797 to 0.001797 | 0.0004732 to 0.0004735 | 3.411 to 3.412 | cowlrail | missed, open |
| enable_on_time | at most 5 | ms | 3.614 to 3.617 | 4.673 to 4.678 | 2.955 to 2.961 | cowlrail | met |
| enable_dip | at most 1 | % | 0.5305 to 0.6749 | 0.6017 to 0.8966 | 0.4704 to 0.6399 | cowlrail | met |
| enable_inrush | at most 40 | mA | 11.57 to 11.92 | 11.11 to 11.39 | 11.41 to 11.97 | cowlrail | met |
| discharge_time | at most 5 | ms | 0.4117 to 0.5162 | 0.4666 to 0.6249 | 0.5195 to 0.6378 | cowlrail | met |
| enable_restart_dip | at most 1 | % | 0.5586 to 1.801 | 0.6061 to 2.654 | 2.842 to 6.001 | cowlrail | missed, open |
| enable_restart_inrush | at most 40 | mA | 11.35 to 11.9 | 10.85 to 11.33 | 11.92 to 12.33 | cowlrail | met |
| enable_open_off | at most 0.1 | V | 6.863e-06 to 6.863e-06 | 5.336e-06 to 5.336e-06 | 8.221e-06 to 8.221e-06 | cowlrail | met |
| enable_threshold_rise | at least 0.4, at most 1.1 | V | 0.8006 | 0.9053 to 0.9053 | 0.626 to 0.626 | cowlrail | met |
| enable_threshold_fall | at least 0.4, at most 1.1 | V | 0.797 | 0.8992 to 0.8992 | 0.6232 | cowlrail | met |
| short_current | at most 80 | mA | 36.56 to 54.57 | 37.47 to 46.68 | 32.74 to 65.64 | cowlrail | met |
| short_overshoot | at most 5 | % | 0.5101 to 0.687 | 15.26 to 30.72 | 0.4283 to 0.6222 | cowlrail | missed, open |
| short_recovery | at most 5 | ms | 1.765 to 1.891 | 0.9404 to 1.229 | 1.35 to 1.418 | cowlrail | met |
| short_current_3v6 | at most 80 | mA | 36.43 to 55.08 | 37.04 to 47.62 |  | cowlrail | met |
| short_overshoot_3v6 | at most 5 | % | 0.4783 to 0.6462 | 0.4239 to 0.5807 |  | cowlrail | met |
| short_recovery_3v6 | at most 5 | ms | 1.722 to 1.733 | 2.379 to 2.383 |  | cowlrail | met |
| short_current_mismatch | at most 80 | mA |  | 45.72 to 47.6 | 64.1 to 66.8 | cowlrail | met |
| ilim_onset | at least 25 | mA | 32.94 to 35.05 | 33.77 to 35.83 | 29.89 to 31.94 | cowlrail | met |
| ilim_onset_mismatch | at least 25 | mA |  | 33.06 to 34.57 | 29.37 to 30.45 | cowlrail | met |
| sink_threshold | at least 5, at most 60 | mV | 20.07 | 16.2 | 25.8 | cowlrail | met |
| discharge_unit | at most 5 | ms | 0.5065 | 0.615 | 0.6257 | cowlrail | met |
| model_ref_ratio | at most 0.4 |  | 0.2231 | 0.2241 | 0.2227 | cowlrail | met |
| fbnet_boost | at least 4.9, at most 5.1 |  | 4.97 | 4.974 | 4.965 | cowlrail_fbnet | met |
<!-- end of results table -->

Each planted fault is a patch in `tests/faults/` that `signoff run` applies
to a copy of the project; its first lines say that it is a deliberate test
bug. In the same run each failed the row that its `[[fault]]` entry names:
C4 returned to FBO in the feedback network fails `ref_ratio`; C3 and C4
exchanged (A_fb falls to 1.25) fails the model's `model_ref_ratio`; the
auxiliary pair with swapped gates fails LVS of `cowlrail_aux`; the lockout no
longer resetting the start-up state fails `brownout_rise`; the current
limit's sense disconnected fails `short_current_3v6`; and the discharge
disabled fails `discharge_time`. The faulted figures were 0.638 for
`ref_ratio`, 0.543 to 0.547 for `model_ref_ratio`, 12.4 to 38.1% for
`brownout_rise`, up to 767 mA for `short_current_3v6` and 6 ms (the whole
window) for `discharge_time`. The three leaf configurations end in SIGNOFF
PASS with zero DRC errors in both decks and an exact LVS match, and the
regulator ends in SIGNOFF OPEN: its four missed rows, `brownout_dip`,
`enable_restart_dip`, `shutdown_current` and `short_overshoot`, are listed
in `signoff/pending` with their reasons. The run took 39 minutes on 8 cores
(28 minutes of regulator rows, 8 of planted faults, 3 of the drawn leaves),
against the 30 minutes asked; the bench times are printed by `make check`.

On the 1.2 V range at tt, `make range12-noise-check` gave 12.560 uVrms with
the range switch and 12.563 uVrms with the switch replaced by 56 Ohm of
res_high_po (both on the schematic), so the kit's false thermal noise of a
fully-on 5 V NMOS does not disturb that figure.

### Crossings

`make -j 4 crossings` runs the benches once at five crossings outside the
locked corners, on the schematic and without mismatch samples, and writes
every figure to `doc/crossings.rst`, which names the commit of each group of
logs. The record is partial: the power-up bench was stopped at every
crossing, and the loop and regulation benches finished at four and two
crossings. Every block works at every crossing. These rows miss there, and
each group is listed in `signoff/pending`:

- `ea_noise_white` is 41.2 to 44.1 nV/rtHz at ss and ff, 125 C, 2.5 V and at
  ff, 125 C with high R and C (limit 40).
- `psrr_1k_low_supply` is 53.6 dB at ff, 125 C with high R and C, 2.5 V
  (limit 55).
- Start-up and protection: `brownout_dip` 2.93 to 3.91%, `brownout_rise`
  6.75% and `enable_dip` 1.12% at ss, -40 C with low R and C;
  `enable_restart_dip` 2.25 to 4.78% at four crossings; `shutdown_current`
  up to 3.60 uA at ff, 125 C; `short_overshoot` up to 36.5% at ss, -40 C
  with low R and C; `ilim_onset` 21.5 mA at ff, 125 C with high R and C
  (limit 25), and no onset within the bench's 45 mA ramp at ss, -40 C with
  low R and C.

### Noise model

`model/` holds a real-number SystemVerilog model of the integrated output
noise, one module a file, run in Icarus. The `model` bench
(`scripts/model_bench.tcl`) simulates the reference resistor, the EA, the
auxiliary amplifier, the feedback network and the pass device at the corner
it is given, fits each block's parameters (`scripts/model_extract.tcl`),
runs the model, and runs the transistor `.noise` of the whole regulator at
the same corner. It prints `noise_error_pct`, the model's reference ratio and
each source's share. `make model-sweeps` records the noise against load
current and temperature at tt in `doc/model_sweeps.rst`. The datasheet is
`doc/datasheet.rst`.

## Tools

The project needs the sign-off command `signoff` (installed with the machine,
see `signoff help`), xschem, ngspice, Magic, Netgen, KLayout, Icarus Verilog
(`iverilog`, `vvp`), tclsh, make, rsync, patch and the sky130A kit under
`$PDK_ROOT`. `make datasheet` also needs Debian's gnuplot-nox, which it
installs when missing. `make plots` also needs
`$PYTHON_EXE` with the klayout module. `signoff` runs every bench at the
typical, slow and fast corners, checks DRC, LVS and extraction of the drawn
leaves, and judges each figure against the rows in `signoff/`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is listed in `signoff/pending`.

## Use

On a fresh machine, two commands do all the set-up and work:

- `make typical` builds the cell netlists from the schematics and the leaf
  layouts, and runs every bench once at the typical corner.
- `make check` builds the netlists and layouts, runs the project's tests
  (`tclsh tests/run.tcl`) and runs `signoff run` on each configuration in
  `signoff/`. This is what `.ci/run` calls.
- `make tables RUN=NAME` writes the README's results table and the
  datasheet's table of characteristics (`doc/characteristics.rst`) from the
  figures that `make check` left in `build/signoff/`; NAME says which run
  made them.

Runs that CI leaves out:

- `make range12-noise-check` runs the noise bench on the 1.2 V range twice at
  tt, once as built and once in a copy whose range switch is replaced by a
  res_high_po of its on-resistance, because the kit gives a fully-on 5 V NMOS
  false thermal noise.
- `make -j 4 crossings` runs the crossings above, two simulations a bench,
  and rewrites `doc/crossings.rst`.
- `make plots` redraws the layout pictures in `doc/`.
- `make model-sweeps` runs the model bench at tt for five load currents and
  five temperatures and rewrites `doc/model_sweeps.rst`.
- `make datasheet` runs the noise, loop, supply-rejection, load-step and
  power-up benches on the extracted core and draws the `doc/plot_*.png`
  datasheet plots from them with gnuplot, which it installs when missing. Each
  plot names the commit and bench that made it. The noise plot carries the
  model bench's density at each corner, dashed, and more series can be laid over
  the noise density with `NOISE_EXTRA`, as a quoted label, a wrdata file and
  its value column (for example `NOISE_EXTRA='"model, tt" FILE 1'`).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/cowlrail.spice` | the level above the leaf cells |
| `layout/` | Magic Tcl scripts of the drawn leaves |
| `tb/` | ngspice testbenches, one per figure group, and in `tb/model/` the block decks of the model bench |
| `model/` | the SystemVerilog noise model |
| `scripts/` | Tcl measurements (the noise integrator, the noise figures, the loop margin, bench times, the crossings record, the datasheet data and plot drivers) and the layout picture script |
| `plots/` | gnuplot scripts of the datasheet plots |
| `tests/` | tcltest tests of the measurements, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossings, outside CI |
| `doc/` | datasheet and its plots, design review table, design notes, crossings record, model sweeps and layout pictures |
