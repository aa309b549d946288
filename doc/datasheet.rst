cowlrail datasheet
==================

cowlrail is a low-noise PMOS LDO regulator for SKY130 (sky130A). It supplies
1.2 V or 1.8 V, chosen by the RANGE pin, from a 2.5 V to 3.6 V input, at up to
20 mA into an external 1 uF capacitor. It is meant for the converters and
front ends of a signal-processing chip, where the regulator's own noise and
the noise it passes on from its reference both matter.

The noise comes down through an active feedback network. At DC the loop is a
plain divider loop, so VOUT = REF / beta_div with beta_div = 2/3 on the 1.8 V
range and 1 on the 1.2 V range. Above about 1 kHz an auxiliary amplifier,
placed in the feedback path and outside the loop gain, multiplies the feedback
factor by A_fb = 1 + C4/C3 = 5. The reference's noise and the error
amplifier's noise then reach the output divided by about 3.3 instead of
multiplied by 1.5, while the DC ratio still comes from two resistors.

Figures
-------

Unless a row says otherwise, every figure comes from one run: ``.ci/run`` on a
clean clone of commit e725093, which runs ``signoff run`` on each
configuration in ``signoff/``. The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VIN
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 2.5 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 3.6 V
     - 125 C
     - low

The view column says what was simulated:

- extracted: the error amplifier, the auxiliary amplifier and the feedback
  network are the netlists that Magic extracted from their drawn layouts
  (capacitance only), and the pass device, the bias and the start-up,
  current-limit and sink leaves are schematic. ``signoff`` prints these rows
  as "met on the schematic" because five leaves have no layout yet.
- schematic: the block's own schematic netlist.
- model: the SystemVerilog noise model with parameters from block
  simulations of the extracted core at the same corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VIN
     - supply
     - 2.5 V to 3.6 V
   * - VSS
     - ground
     -
   * - REF
     - input
     - 1.2 V reference, no DC current, loaded by the comparators, the
       soft-start follower and the EA gates
   * - RANGE
     - input
     - high (1.6 V to VIN) selects 1.8 V, low (at most 0.4 V) or open selects
       1.2 V through a 0.2 uA pull-down
   * - EN
     - input
     - high (at least 1.1 V) enables; low (at most 0.4 V) or open disables,
       holds the pass device off and discharges VOUT
   * - VOUT
     - output
     - 1.2 V or 1.8 V, 0 to 20 mA

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Input voltage
     - 2.5 V to 3.6 V
   * - Temperature
     - -40 C to 125 C
   * - Load current
     - 0 to 20 mA
   * - Output capacitor
     - 1 uF with 100 mOhm ESR (the only value verified)
   * - Reference
     - 1.2 V behind a 150 kOhm res_high_po (49.8 nV/rtHz at 27 C, the bench
       reference)

Electrical characteristics
--------------------------

Min and max are the least and greatest value over the three corners and over
the loads, ranges, ramps and mismatch samples that the row runs. Typ is the
value at tt with the least margin against the row's limit. A row that runs at
fewer corners says so. The last column gives the verdict and what was
simulated, as ``signoff`` recorded it. ``make tables`` writes the table from
the run's figures; its first lines name the run.

.. include:: characteristics.rst

Rows listed as missed are open and stand in ``signoff/pending`` with their
best figures and the designs tried: the restart after a deep supply dip or a
short EN pulse during the soft start (``brownout_dip``,
``enable_restart_dip``), the shutdown current at ff_hot
(``shutdown_current``), and the overshoot after a short during the soft
start at ss_cold (``short_overshoot``). EN taken low and high again after the
regulator has run fails the 1 % dip limit at ss_cold on the 1.8 V range,
because the error amplifier's bias line and the boost network keep their
charge while EN is low.

Typical curves
--------------

The plots are made by ``make datasheet`` from fresh ``signoff sim`` runs on the
extracted core, and each names the commit and bench that made it. They were
drawn at commit 7074cc8 and not drawn again since the start-up and
protection leaves were added.

.. image:: plot_noise_density.png

Output noise density at the three corners, 1.8 V range, 10 mA. The dashed
lines are the model's density at the same corner. Below 1 kHz the auxiliary
amplifier's flicker noise dominates, because it reaches the output through
1/beta_div = 1.5 at every frequency. The model runs a few percent low between
1 kHz and 10 kHz, where the EA's R_x noise is left out of it.

.. image:: plot_loop.png

Loop gain and phase at 0.1 mA and 20 mA, 1.8 V range, tt.

.. image:: plot_psrr.png

Supply rejection against frequency, 1.8 V range, 10 mA, 2.5 V input.

.. image:: plot_loadstep.png

Load step from 0.1 mA to 20 mA and back with 1 us edges, both ranges, tt.

.. image:: plot_powerup.png

Power-up with a 100 us input ramp, 10 mA, both ranges, tt. This plot was
drawn at commit 7074cc8, before the start-up leaf replaced HOLD, and has
not been drawn again: it shows the old power-up, with VOUT 2 to 4% low
until HOLD falls. The power-up rows in the table above are from the
rebuilt start-up.

Noise model
-----------

A real-number SystemVerilog model (``model/``) computes the integrated output
noise from block parameters. The ``model`` bench simulates each block at the
corner it is given, fits its parameters, runs the model in Icarus and runs the
full transistor ``.noise`` of the regulator at the same corner for
comparison. The sources are the reference resistor, the EA and auxiliary
amplifier input noise (white level, flicker level and slope), R3, the divider
and the pass device's drain noise. Each reaches VOUT through the loop built
from beta_div(f), A_fb(f), the EA's gain with its pole, zero and gate pole,
the pass device's gm and ro, and the output capacitor with its ESR.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (uVrms)
     - Transistors (uVrms)
     - Error (%)
     - Model reference ratio
     - Auxiliary amplifier share (%)
   * - tt
     - 17.37
     - 17.91
     - 3.03
     - 0.223
     - 60.9
   * - ss_cold
     - 15.28
     - 15.74
     - 2.94
     - 0.224
     - 62.7
   * - ff_hot
     - 20.08
     - 20.73
     - 3.12
     - 0.223
     - 58.9

The model reads low at every corner, mostly because the EA's R_x noise is not
one of its sources. It is used for the records below, which would take too
long in CI. ``make model-sweeps`` runs the model bench at tt for each point
with fresh block simulations, so every row also has its transistor figure.

.. include:: model_sweeps.rst

Application notes
-----------------

Output capacitor
   Only 1 uF with 100 mOhm ESR has been simulated. The loop's crossover at
   20 mA sits near 126 kHz (model, tt), and the ESR zero near 1.6 MHz. Other
   capacitors or ESR values need their own phase-margin and valley runs
   before use.

RANGE pin
   RANGE high selects 1.8 V. Low, or left open, selects 1.2 V through a
   0.2 uA pull-down. A ratioed inverter drives a native switch across R1.

Power-up and input lockout
   The lockout holds the regulator off until VIN rises past about 2.2 V and
   turns it off again below about 1.9 V (rows ``uvlo_rise``, ``uvlo_fall``
   and ``uvlo_hysteresis``). About 0.2 ms after it lets go, REFSS ramps from
   0 V and a start-up amplifier makes VOUT follow it from 0 V, so the input
   current stays near the load current plus the output capacitor's charge
   (rows ``startup_inrush`` and ``startup_inrush_20ma``). VOUT is within 2% of
   nominal less than 5 ms after the lockout lets go (row
   ``startup_from_lockout``).

Enable and shutdown
   EN high enables. EN low or open turns off the bias, holds the pass device
   off, discharges REFSS, and pulls VOUT to 0 V through the discharge device
   (row ``discharge_time``, no load). The input current in shutdown is row
   ``shutdown_current``; it is open at ff_hot (see above). EN rising starts
   under the soft start as at power-up.

Supply dips
   A dip that stays above the falling lockout threshold is ridden through
   (row ``brownout_line``, 3.3 V to 2.2 V for 200 us). A deeper dip turns the
   regulator off, and its recovery is a soft start (rows ``brownout_*``).
   Such a restart, like one after a short EN pulse during the soft start,
   still dips by more than 1% before it follows the ramp (see above).

Short circuit and current limit
   A replica of the pass device pulls GATE up above about 33 mA at tt, and
   the input current in a 1 Ohm short stays below 80 mA (rows
   ``short_current*``). While the limit acts, the soft start follows VOUT
   down, so the release is a soft start from where VOUT sits (rows
   ``short_overshoot*`` and ``short_recovery*``). Up to 25 mA at 2.5 V the
   output stays within 2% (row ``ilim_onset``).

Output sink
   In regulation a comparator-gated sink pulls VOUT down only while the
   feedback tap sits more than about 20 mV above REF, such as after a load
   release from 20 mA to 0 (row ``load_step_zero_undershoot``).

Range changes
   The range-step rows run at every corner. Going from 1.8 V to 1.2 V, the
   sink pulls the output down, so the step settles at no load within 5 ms
   (row ``range_down_settle``). The droop pull-down is blanked for about
   1.5 ms after either edge, and the input current on a range edge stays
   below 40 mA (row ``range_inrush``).

Load steps
   The droop and overshoot of a 0.1 mA to 20 mA step with 1 us edges, and the
   undershoot of a 20 mA to 0 release, are rows ``load_step_*``. The recovery
   follows R3 (C3 + C4), the feedback network's slow node.

Drawn core
----------

The error amplifier, the auxiliary amplifier and the feedback network are
drawn with Magic's device generators and pass DRC in Magic and KLayout with
zero errors and LVS with an exact match. The pass device, the bias and the
start-up, current-limit and sink leaves are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Matching
   * - cowlrail_ea
     - 81,608 um2
     - common-centroid input pair and mirrors with dummies
   * - cowlrail_aux
     - 53,933 um2
     - common-centroid input pair and mirror with dummies
   * - cowlrail_fbnet
     - 295,832 um2
     - interleaved R1 and R2 segments, common-centroid C3 and C4 array with
       C_B beside it

.. image:: cowlrail_ea.png
.. image:: cowlrail_aux.png
.. image:: cowlrail_fbnet.png

Not covered yet
---------------

Every item below is listed in ``signoff/pending`` with its best figure.

- The restart after a deep supply dip or a 50 us EN pulse during the soft
  start dips by more than 1% (rows ``brownout_dip`` and
  ``enable_restart_dip``).
- The shutdown current exceeds 1 uA at ff_hot (row ``shutdown_current``).
- Outside the locked corners, the EA's white noise reaches 44.1 nV/rtHz at
  125 C (limit 40) and the 1 kHz supply rejection falls to 53.6 dB at ff,
  125 C with high R and C, 2.5 V (limit 55). See ``doc/crossings.rst``.
- A short during the soft start at ss_cold overshoots by 15% on release
  (row ``short_overshoot``), and a short or load release during the soft
  start moved VOUT in steps of 13 to 20% of nominal within 20 us in an
  earlier design, not run again.
- The leakage of the soft-start nodes at 125 C is not modelled, and there is
  no reference select yet.
- The kit gives the conducting native switches NaN channel noise, so no noise
  figure here includes them. Their 240 Ohm would add 2.8 nV/rtHz at the EA
  input.
- The pass device, the bias and the start-up, current-limit and sink leaves
  are schematic, and only one output capacitor has been simulated.
