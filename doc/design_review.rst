Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working
from the specification and the plan alone. A second review of the plan added two
cases (14 and 15). The review of the built design gave 16 to 23, 24 came up
during the repairs, and a reviewer who had no part in the repairs read the
changed blocks against the specification (25 to 34). The crossings gave 35
to 37, and the noise model 38 to 40. A review of the start-up and protection
plan gave 41 to 51, and a reviewer who had no part in the start-up, current
limit and sink leaves read them against the specification and tried mode
changes that no row names (52 to 57); 58 and 59 came from the sign-off
runs of the rebuilt start-up. Each finding below is kept with the test
or run that now covers it.
Findings 1 to 15 were judged on the schematic. From 16 on, a figure names its
run. Runs marked extracted simulate cowlrail_ea, cowlrail_aux and
cowlrail_fbnet from their drawn layouts, with the pass device and the bias on
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - REF on the non-inverting input and FB on the inverting one is positive
       feedback with a PMOS pass device, so VOUT latches to a rail.
     - serious
     - FB drives INP and REF drives INN.
     - Row ``loop_polarity`` (loop gain phase at 1 mHz within 30 degrees of 0)
       and row ``regulation_typical``.
   * - 2
     - A fully-on 5 V NMOS range switch under R2 on the 1.8 V range gets false
       negative thermal noise from the kit, so the noise rows read low or NaN.
     - serious
     - The switch is a native NMOS across R1 that conducts only on the 1.2 V
       range.
     - Bench ``fbnet_noise`` prints each network device's integrated
       contribution at FBO; row ``fbnet_switch_noise``. The noise integrator
       fails on a negative or non-finite density (its tests). ``make
       range12-noise-check`` compares the 1.2 V range with the switch and
       with a 56 Ohm res_high_po in its place: 13.141 and 13.144 uVrms at tt.
   * - 3
     - A 4 mm / 0.5 um pass device has ro of 200 to 260 Ohm, so supply
       rejection at 10 kHz is 38.6 to 41 dB.
     - serious
     - Pass device 8 mm / 1 um, ro at least 600 Ohm.
     - Rows ``psrr`` (every corner) and ``pass_ro`` (bench ``pass``, gds at
       10 mA and Vsd 0.7 V).
   * - 4
     - The compensation read as a nulling resistor with C_c needs 0.3 to 2.4 nF.
     - serious
     - Asymmetric compensation: R_x between the INP-side load diode and M5's
       gate, C_c from OUT to that gate (40 pF, 3.2 MOhm).
     - Bench ``ea``: rows ``ea_pole``, ``ea_zero``, ``ea_mid_gain``,
       ``ea_rout_mid``.
   * - 5
     - Gate, auxiliary and EA poles each at three times crossover leave 40 to
       44 degrees at 20 mA.
     - serious
     - Non-dominant poles pushed out, at most 35 degrees lost in all.
     - Rows ``phase_margin`` and ``aux_phase_margin``.
   * - 6
     - With only a 2 uA bleed the no-load crossover falls inside the A_fb
       zero and pole with 26 to 42 degrees.
     - minor
     - The divider stays on on both ranges and ISINK adds 4 uA.
     - Row ``phase_margin_no_load`` (iload 0, both ranges, every corner).
   * - 7
     - Range changes saturate the auxiliary amplifier or discharge only
       through the load, and an open RANGE pin leaves VOUT undefined.
     - minor
     - 0.2 uA pull-down on RANGE, ratioed inverter, range-step bench.
     - Rows ``range_up_*`` and ``range_down_*`` (bench ``rangestep`` at 0,
       0.1 and 20 mA, tt), ``make rangestep-corners`` at ss_cold and ff_hot,
       rows ``rangeb_low`` and ``rangeb_high``.
   * - 8
     - A reading at 3.5 ms still carries the soft-start tail.
     - minor
     - Regulation from ``.op``, iq averaged after 8 tau.
     - Bench ``iq`` prints ``dvout_dt_mv_per_ms`` at its sample point; bench
       ``regulation`` is an operating point and prints the bias current.
   * - 9
     - res_xhigh_po's body is noiseless in ngspice.
     - minor
     - Every resistor is res_high_po.
     - Row ``reference_resistor`` (49.8 nV/rtHz within 2% at 27 C);
       ``fbnet_noise`` shows every poly resistor of the network.
   * - 10
     - An ideal load sink drains the 1 uF below ground before the bias wakes.
     - minor
     - Transient benches load VOUT with a resistor.
     - Row ``startup_dip`` (finding 17). The earlier ``startup_vout_min`` row
       could not fail behind a PMOS pass and a resistor load, so it was
       dropped.
   * - 11
     - About 114 runs, 83 of them power-ups, would not fit CI.
     - minor
     - Regulation from ``.op``, power-up to 12 ms with a 2 us step cap.
     - ``make check`` logs the wall time of every bench.
   * - 12
     - Bias start-up judged against a supply-dependent final value.
     - minor
     - Half of the final value is the threshold, and the outputs move at most
       5%/V.
     - Rows ``bias_startup``, ``bias_supply_sensitivity_ea`` and
       ``bias_supply_sensitivity_aux``.
   * - 13
     - REF and FB see unequal mid-band gain in the EA.
     - not accepted
     - A tail-fed pair splits either gate's signal equally, so both inputs see
       the same transfer up to tens of MHz.
     - Row ``ea_input_symmetry`` (gain from each input alone at 10 kHz within
       10%).
   * - 14
     - A load step from 0.1 mA to 20 mA collapses VOUT, because the EA cannot
       slew the pass gate past M5, which C_c ties to OUT.
     - serious
     - A droop pull-down in cowlrail_ea that is off in regulation and sinks
       milliamperes from GATE once FB falls a few tens of mV below REF. The
       droop fell from 30% to 2.7% at tt (40% to 2.7% at ss_cold).
     - Rows ``load_step_droop`` and ``load_step_overshoot`` (bench
       ``loadstep``, every corner, at most 5% each).
   * - 15
     - Start-up benches pass a bias that never starts, because they compare
       with the run's own final value.
     - serious
     - The power-up bench compares the final output with nominal, and the
       bias bench compares the final current with a forced-start operating
       point at the same corner.
     - Rows ``startup_final`` (within 2% of nominal) and ``bias_final``
       (within 2% of the running state).
   * - 16
     - The auxiliary amplifier, a unity follower at DC outside the loop gain,
       moved its offset with VIN, so VOUT/VIN was -41.4 to -42.8 dB from 10 Hz
       to 1 kHz.
     - serious
     - Telescopic cascode in cowlrail_aux with a low-voltage cascode mirror,
       and cascoded mirrors and output stage in cowlrail_ea. Both regulate at
       VIN 2.05 V, ss, -40 C (dropout 86.8 mV there).
     - Rows ``psrr_10hz``, ``psrr_10hz_low_supply``, ``psrr_1k``,
       ``psrr_1k_low_supply`` (at least 55 dB, every corner, corner supply
       and 2.5 V) and ``psrr_10hz_mismatch``; block rows
       ``aux_supply_rejection_10hz`` and ``aux_supply_rejection_1k``.
       Extracted, worst: 70.8 dB at 10 Hz and 58.6 dB at 1 kHz (ff_hot,
       2.5 V). The schematic EA gave 54.2 dB at 1 kHz, 2.5 V, tt, so the
       1 kHz margin on the drawn core is small and partly set by parasitics.
   * - 17
     - At power-up the droop pull-down saw FB at 0 V against REF and drew
       252 mA from VIN, and VOUT fell by up to 57% after its first rise.
     - serious
     - Soft start on the reference side (REFSS through a native switch from a
       22 pF ramp), droop pull-down held off by HOLD, the EA reading the
       divider during the soft start, and a 16 uA pull-up on GATE until HOLD
       lets go. See the design note "Power-up through the droop pull-down".
     - Rows ``startup_dip``, ``startup_inrush``, ``startup_soft_start``,
       ``startup_time``, ``startup_final`` (10 us and 10 ms ramps, both
       ranges, every corner). With the HOLD design the dip was open at
       ss_cold (1.17%) and at ff_hot with a 10 ms ramp (28.4%). With the
       rebuilt start-up leaf it is at most 0.73% at tt, 0.98% at ss_cold and
       0.67% at ff_hot over 10 us, 100 us and 10 ms ramps to 2.5 V and 3.6 V
       (``signoff sim`` of ``powerup``, schematic start-up leaves, extracted
       core).
   * - 18
     - The phase valley below crossover at no load left less than 10 deg
       against -180 deg (9.0 deg at tt, 1.8 V).
     - minor
     - A 225 kOhm resistor bleed on VOUT in place of the 4 uA sink, which
       moves the no-load output pole up.
     - Row ``loop_valley_margin`` (every load and corner of the margin rows).
       Extracted: 11.2 deg at tt, 11.7 deg at ss_cold, 14.8 deg at ff_hot.
   * - 19
     - Load-step recovery is slow and was measured on one range.
     - minor
     - None yet; the bench runs both ranges and prints the settling.
     - Bench ``loadstep`` prints ``settle_up_us`` and ``settle_down_us``;
       extracted at tt: 915 and 1065 us (1.2 V), 923 and 1021 us (1.8 V).
   * - 20
     - Iq at 125 C exceeds the typical limit.
     - minor
     - None required; the figure is given at every corner.
     - Rows ``iq_every_corner`` and ``iq_mismatch`` (at most 160 uA).
       Extracted: 106.9 uA at tt, 148.8 uA at ff_hot.
   * - 21
     - Rows that could not fail, an open RANGE pin without a row, corners
       stated wrongly, a build that passed with missing symbols, and two
       loop tests that checked only their own arithmetic.
     - minor
     - ``startup_vout_min`` dropped, ``startup_open_range`` added, corners
       stated as run, ``make`` fails on missing symbols or an unset
       PDK_ROOT, and the loop tests call the script.
     - Rows ``startup_open_range`` and ``startup_dip``; ``tests/run.tcl``.
   * - 22
     - The EA's corner rows were open: DC gain at ff_hot and ss_cold, output
       resistance at ss_cold, white noise at ff_hot.
     - serious
     - Cascoded EA with an 8 uA tail (design note "Error amplifier gain at
       the corners").
     - Bench ``ea``, extracted: 75.8 to 79.5 dB, 5.07 to 5.53 kOhm, 32.6 to
       38.3 nV/rtHz over the corners.
   * - 23
     - Magic's MIM generator stops at 30 um, and the network's units were
       49.85 um.
     - minor
     - C3, C4 and C_B re-split into 30 um units (22, 88 and 82).
     - LVS in ``signoff/cowlrail_fbnet.toml``; row ``fbnet_boost``.
   * - 24
     - The auxiliary loop read a margin of 446.7 deg because of a
       right-half-plane pole pair in its open loop near 3 kHz.
     - minor
     - The margin is read within one turn of phase.
     - Test ``rhp-1`` in ``tests/loop_margin.test``; row
       ``aux_phase_margin``, 86.3 to 87.0 deg extracted.
   * - 25
     - While HOLD is high the EA sinks the 16 uA GATE pull-up, so VOUT sits
       2 to 4% low until HOLD lets go, and then rises over about 1 ms.
     - risk
     - Gating the pull-up off once SS passes two or three NMOS thresholds made
       the dip worse (6.5% at ss_cold, 11.5% at tt). The start-up leaf
       replaced HOLD and the pull-up: a start-up amplifier closes the loop
       from 0 V while REFSS ramps (design note "Start-up rebuilt from 0 V").
     - Rows ``startup_dip``, ``startup_rise_max`` and ``startup_final``.
   * - 26
     - The soft start does not restart after a supply dip; a dip to 1.5 V
       for 200 us drew about 80 mA on recovery with 2.5 to 3.6% overshoot.
     - risk
     - The input lockout discharges REFSS below its falling threshold, so
       the output restarts under the soft start. The restart dip is open
       (finding 59).
     - Rows ``brownout_dip``, ``brownout_inrush``, ``brownout_overshoot``,
       ``brownout_restart``, ``brownout_rise`` and ``brownout_line``.
   * - 27
     - VOUT stays at 0 V until REFSS reaches the EA's input range, then
       rises to about 70% of nominal in about 80 us before following the
       ramp.
     - risk
     - The start-up amplifier's PMOS pair works from 0 V, so VOUT follows
       REFSS from 0 V.
     - Row ``startup_rise_max`` (largest rise in any 20 us, at most 5%:
       2.4% at ss_cold) next to row ``startup_soft_start`` on REFSS.
   * - 28
     - HOLD follows VIN while the end of the soft start does not, so at low
       input HOLD can let go while REFSS still ramps.
     - risk
     - At ss_cold and 2.5 V the margin was about 0.4 ms. The start-up state
       now clears on REFSS passing REF, never on VIN, and no input change
       inside 2.5 to 3.6 V sets it again.
     - Rows ``line_step_start_state`` and ``line_step_deviation``.
   * - 29
     - The fully-on native switches MSW and MFB1 give NaN thermal noise at tt
       in ``.noise``, so their share is not checked.
     - minor
     - None. By hand their 240 to 300 Ohm give about 2 nV/rtHz against the
       reference's 50 nV/rtHz.
     - Not covered by a row. At ss_cold and ff_hot they integrate to 0.07 to
       0.09 uVrms.
   * - 30
     - The Iq window sat close to the time HOLD lets go.
     - minor
     - The bench averages from 12.5 to 14 ms.
     - Bench ``iq`` prints ``dvout_dt_mv_per_ms``.
   * - 31
     - The ``.dc`` dropout sweep took more than 6 minutes with the new
       start-up nodes.
     - minor
     - A slow input ramp at 0.1 V/ms replaces the sweep.
     - Row ``dropout``: 86.8 mV at ss_cold, extracted.
   * - 32
     - REFSS and SS are high-impedance nodes whose leakage at 125 C the kit
       does not model.
     - risk
     - Open.
     - Not covered.
   * - 33
     - REF no longer carries only a gate.
     - cosmetic
     - The pin table and the noise deck say so.
     - README pin table.
   * - 34
     - The droop pull-down's rest state was checked at nominal only.
     - minor
     - None needed at nominal: MPD carries 66 pA at tt and 19.7 nA at ff_hot.
     - Row ``iq_mismatch`` (8 samples at each corner).
   * - 35
     - At 125 C and 2.5 V, and at ff, 125 C with high R and C, the EA's
       white noise is 41.2 to 44.1 nV/rtHz, above the 40 nV/rtHz of
       ``ea_noise_white``.
     - minor
     - Open. The input pair's gm falls with temperature at the tail current
       that the Iq budget leaves.
     - ``make crossings`` (schematic), ``doc/crossings.rst``; open item
       ``crossings_ea_noise_white``.
   * - 36
     - At ff, 125 C with high R and C and 2.5 V, the 1 kHz supply rejection is
       53.6 dB, below the 55 dB of ``psrr_1k_low_supply``.
     - minor
     - Open. The EA's own supply error at 1 kHz (45.1 dB) sets it.
     - ``make crossings`` (schematic); open item ``crossings_psrr_1k``.
   * - 37
     - With a 10 ms input ramp at ss, -40 C with low R and C, VOUT falls by
       71.3% after its first rise and the REFSS ramp lasts 0.79 ms.
     - serious
     - The rebuilt start-up leaf replaced that soft start, and
       ``startup_dip`` holds at the locked corners. At the crossings the
       power-up bench has not finished yet; the restart, short, shutdown and
       current-limit rows miss there (README, "Crossings").
     - ``make crossings`` (schematic, ``doc/crossings.rst``); open item
       ``crossings_startup``.
   * - 38
     - The kit's 5 V devices fall as 1/f^0.88 to 1/f^0.89, so a pure 1/f
       flicker fit at 10 Hz reads the integrated noise 12 to 13% low, and a
       parameter list without the reference resistor leaves out about 4% of
       the output noise power.
     - serious
     - The model fits each amplifier's input noise as a white level plus a
       flicker level and slope from 10 Hz and 100 Hz, with the white level at
       1 MHz, and carries the reference resistor, R3, the divider and the
       pass device as their own sources. The fitted slopes are 0.89 for the
       auxiliary amplifier and 0.81 for the EA at tt.
     - Known-answer tests ``noise-slope``, ``noise-pure-1f`` and
       ``aux-flicker`` (``tests/model_extract.test``,
       ``tests/model_noise.test``); row ``model_agreement`` (extracted core,
       at most 3.1% at every corner).
   * - 39
     - The EA's input noise carries R_x's thermal noise as a bump from a few
       hundred Hz to about 10 kHz, so a flicker point at 1 kHz gives a slope
       near 0.6.
     - minor
     - Flicker points at 10 Hz and 100 Hz. The model leaves the bump out and
       reads about 3% below the transistors.
     - Row ``model_agreement``; design note "Flicker points of the error
       amplifier".
   * - 40
     - The kit gives the conducting native switches in the bias block (MSW,
       MFB1) NaN channel noise, so neither the bias block's .noise nor the
       regulator's total includes it.
     - minor
     - Not mended (kit). Both switches show 240 Ohm at tt, which would add
       2.8 nV/rtHz at the EA input, below 1% of the EA's white noise power.
     - Design note "No block figure for the bias noise".
   * - 41
     - Power-up was a jump, a plateau and a late step: nothing moved for
       2.2 ms, VOUT jumped 74% in 0.1 ms, sat 3.3% low while HOLD was high,
       and fell 28.4% after its first rise at ff_hot with a 10 ms ramp.
     - serious
     - An input lockout holds REFSS discharged until VIN is valid, and a
       start-up amplifier with a PMOS input pair closes the loop from X to
       GATE from 0 V while REFSS ramps.
     - Rows ``startup_dip``, ``startup_inrush``, ``startup_rise_max``,
       ``startup_from_lockout`` and ``startup_inrush_20ma`` (``powerup`` at
       10 us, 100 us and 10 ms ramps, 2.5 V and 3.6 V, both ranges).
   * - 42
     - A 2.5 V to 3.6 V input step in 10 us set HOLD again and VOUT fell by
       4.6%, because HOLD compared SS with VIN.
     - serious
     - The start-up state is REFSS below REF. Once the start is over REFSS
       charges on to VIN, so no input change can set the state.
     - Rows ``line_step_deviation`` and ``line_step_start_state``
       (``linestep``, 10 us and 100 us edges, both ranges, every corner).
   * - 43
     - HOLD ended milliseconds after the soft start, and a 20 mA load in that
       window collapsed VOUT by 47 to 53%.
     - serious
     - The state clears when REFSS passes REF by about 3 mV, and the
       hand-over to FB takes about 50 us.
     - Row ``holdstep_droop`` (``holdstep``, 0.1 to 20 mA 0.5 ms after REFSS
       reaches 95% of REF).
   * - 44
     - A range change pulled 65 mA from the input through the droop
       pull-down.
     - serious
     - Either edge of RANGEB blanks the droop pull-down for about 1.5 ms.
     - Row ``range_inrush`` (``rangestep`` prints ``iin_peak_ma`` for both
       directions, every corner); design note "Range edge through the droop
       pull-down".
   * - 45
     - The IP had no enable, input lockout, current limit or discharge.
     - serious
     - EN pin with a weak pull-down, lockout with hysteresis that resets the
       soft start, replica current limit, discharge device in the sink leaf.
     - Rows ``shutdown_current``, ``enable_*``, ``discharge_time``,
       ``uvlo_*``, ``short_*``, ``ilim_onset`` and ``brownout_*``; planted
       faults ``lockout_keeps_soft_start``, ``limit_sense_open`` and
       ``discharge_off``.
   * - 46
     - A release from full load to no load undershot later (-1.26%), and the
       range step down settled in 41 ms at no load, because a PMOS pass
       cannot sink.
     - minor
     - A comparator-gated sink pulls VOUT down while X sits more than about
       20 mV above REF.
     - Rows ``load_step_zero_undershoot``, ``range_down_settle`` (no load,
       every corner) and ``sink_threshold``.
   * - 47
     - A short ended without a soft start: the limit fought the droop
       pull-down and the release overshot.
     - serious
     - LIMIT drains REFSS to REF and then lets it follow X, so the state is
       set and the release is a soft start from where VOUT sits. In the
       start-up state REFSS leads X by one threshold at most.
     - Rows ``short_current``, ``short_overshoot``, ``short_recovery`` and
       their 3.6 V and mismatch forms, in regulation and during the soft
       start; design notes "Short during the soft start" and "Current limit
       lifting X".
   * - 48
     - A reference selected while running, or a filtered reference still
       settling at power-up, is not a settled reference.
     - serious
     - Not applicable yet. The bench supplies REF and cowlrail has no
       reference select. The on-chip bandgap is later work, and this case
       comes back with it.
     - No row. Listed in ``signoff/pending`` as ``reference_select``.
   * - 49
     - The soft start's window contradicted a row already met, and a current
       into MIM spreads 2.18 times over the corners.
     - minor
     - REFSS goes from 50 to 95% of REF in 1 to 2.5 ms, with the ramp current
       set by REF over a poly resistor.
     - Rows ``startup_soft_start`` (1 to 2.5 ms) and ``startup_from_lockout``
       (5 ms).
   * - 50
     - The current budget of the new blocks was set at tt only.
     - minor
     - The new leaves draw a few microamperes. The bleed stays at 225 kOhm.
     - Rows ``iq``, ``iq_every_corner`` and ``iq_mismatch``.
   * - 51
     - The falling lockout threshold may sit below where the loop works.
     - serious
     - The falling threshold is near 1.9 V, and the slow sweep down to 1.6 V
       keeps VOUT within 5% of nominal or off.
     - Rows ``uvlo_fall`` and ``uvlo_overshoot`` (``lockout``, both ranges,
       with 8 mismatch samples at ss_cold and ff_hot).
   * - 52
     - Into a constant 20 mA load at ss_cold, 2.5 V, on the 1.2 V range, the
       start-up stalls with VOUT at 0.152 V. The start-up amplifier's output
       can rise only one gate-source voltage above REFSS, so after XRG and
       the pull-up beside the diode it delivers about 5.6 mA at REFSS 0.35 V
       and 15 mA near REF. The REFSS clamp then holds REFSS below REF, and
       the state never clears. At tt the same load lags the ramp and the
       hand-over dips 4.3%.
     - serious
     - XRG 5.35 kOhm, a 200 nA tail and a 40 um load mirror, so the drive
       reaches 20 mA at ss_cold and the pair has no offset at 0 V inputs
       (design notes "Regulation stall at ss_cold" and "Pair offset with both
       inputs at 0 V"). The start-up takes 3.60 ms at tt, 4.67 ms at ss_cold
       and 2.96 ms at ff_hot (``signoff sim`` of ``powerup``, schematic start-up
       leaves, extracted core).
     - Row ``startup_constant_load`` (``powerup`` with ``constant_load = 1``,
       2.5 V, every corner).
   * - 53
     - A short released during the soft start restarts as a step: 13.3% of
       nominal within 20 us on the 1.8 V range and 19.9% on the 1.2 V range,
       tt, 2.5 V. The overshoot above nominal is at most 0.55%.
     - serious
     - Open. LIMIT never asserts there, because the start-up amplifier
       saturates below the limit, and the clamp leaves REFSS one threshold
       above X. The figures are from the 10.7 kOhm XRG; the step has not been
       run again with the 5.35 kOhm XRG. At ss_cold, 2.5 V the same windup
       now overshoots nominal by 15.0% on the 1.8 V range (design note
       "Short release at ff_hot with the hysteresis").
     - Rows ``short_overshoot`` (listed in ``signoff/pending``) and
       ``short_recovery`` judge the release against nominal. The step is
       listed in ``signoff/pending`` as ``review_short_release_step``.
   * - 54
     - A 20 mA to 0 load release during the soft start lifts VOUT 19.4%
       within 20 us, and the state's clear overshoots by 3.29% at tt, 3.3 V,
       on the 1.8 V range.
     - serious
     - Open. The state clears when REFSS passes REF, whatever X does. The
       figures are from the 10.7 kOhm XRG; the case has not been run again.
     - No row yet. Listed in ``signoff/pending`` as
       ``review_soft_start_load_release``.
   * - 55
     - The shutdown current is 4 to 5.8 uA at ff_hot, 3.6 V. In shutdown the
       EA's droop replica node floats near 1.65 V, its native followers
       conduct, and HOLD holds the pull node at VSS.
     - serious
     - Open. Pulling IBEA to VSS in shutdown brought it to 1.64 uA in a
       hand-edited deck. A shutdown device inside the drawn EA is needed.
     - Row ``shutdown_current``, listed in ``signoff/pending``.
   * - 56
     - The start-up state toggles 4 to 6 times within 4 us when it clears.
     - serious
     - At ss_cold it did move VOUT: the start-up pair's gate charge pulled
       REFSS 13 mV below REF at the clear, the state set again, and the
       power-up dip read 1.12%. Once the state clears, XMC1H joins the
       REFSS side of the comparator, so it sets again only about 30 mV below
       REF; the state then stays clear and the case reads 0.60% (hand-edited
       deck of the same netlist; design note "Soft-start end without
       hysteresis").
     - Row ``startup_dip`` (every corner, both ranges, 10 us, 100 us and
       10 ms ramps to 2.5 V and 3.6 V).
   * - 57
     - The lockout bench read a rising threshold of 0.089 V at ss_cold,
       because RUN over VIN reads about 0.5 while the logic has no supply.
     - minor
     - The bench reads RUN only once VIN is above 1.4 V.
     - Rows ``uvlo_rise`` and ``uvlo_hysteresis``.
   * - 58
     - The locked regulation row at ss_cold, 20 mA, 1.8 V range read -94.5%:
       the start-up amplifier could not pass the pull-up beside its diode
       with VOUT held near 0.1 V by the load.
     - serious
     - XRG 5.35 kOhm (design note "Regulation stall at ss_cold").
     - Rows ``regulation_*`` at every corner, and ``startup_constant_load``.
   * - 59
     - A restart under the soft start after a brownout to 1.5 V, or after a
       50 us EN pulse during the soft start, dips 2.33% and 1.80% at tt,
       1.8 V range (``signoff sim`` of ``brownout`` and ``enable``).
     - serious
     - Open after three designs (design note "Restart after a brownout or an
       EN pulse"): the pass stays off for the 0.2 ms start delay while REFSS
       restarts from 0 V, and the start-up amplifier then crosses its dead
       zone with the error already grown.
     - Rows ``brownout_dip`` and ``enable_restart_dip``, listed in
       ``signoff/pending``.
   * - 60
     - EN taken low and high again after the regulator has run dips over 1%
       at ss_cold on the 1.8 V range, because IBEA and node N keep their
       charge.
     - minor
     - Open, stated in the datasheet.
     - ``review_reenable_dip`` in ``signoff/pending``.

The reviewer of 52 to 57 also ran cases that held, at tt unless named: EN
low for 50 us across a RANGE step from 0 to 1.8 V in regulation (a full
restart, 13.8 mA input peak, within 2% 3.63 ms after EN fell); EN tied high
while VIN ramps to 2.5 V in 1 ms (0.50% overshoot, 10.7 mA); supply dips from
3.3 V to 1.95 V and to 1.92 V for 200 us at tt, ss_cold and ff_hot (no
restart, within 0.36%); and the EN threshold at 0.55 to 0.61 V (ff_hot) and
0.90 to 0.95 V (ss_cold). These were hand-edited decks of the schematic
leaves with the extracted core, not project benches.
