Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working
from the specification and the plan alone. A second review of the plan added two
cases (14 and 15). A review of the built design (16 to 24) and a review of the
repaired design by a reviewer who had no part in the repairs (25 to 35)
followed. Each finding below is kept with the test or run that now covers it.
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
