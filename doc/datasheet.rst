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
clean clone of commit 02d5ce8, which runs ``signoff run`` on each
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
  (capacitance only), and the pass device and the bias are schematic.
  ``signoff`` prints these rows as "met on the schematic" because two leaves
  have no layout yet.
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
     - 1.2 V reference, no DC current, loaded by the soft-start switch and
       the EA gates
   * - RANGE
     - input
     - high (1.6 V to VIN) selects 1.8 V, low (at most 0.4 V) or open selects
       1.2 V through a 0.2 uA pull-down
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
the loads, ranges and ramps that the row runs. Typ is the worst value at tt,
against the row's limit. A row that runs at fewer corners says so in its
condition.

.. list-table::
   :header-rows: 1
   :widths: 26 26 8 8 8 12 12

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - View
   * - Output noise, 10 Hz to 100 kHz (uVrms)
     - 1.8 V, 10 mA
     - 15.7
     - 17.9
     - 20.7
     - at most 60 (stretch 30)
     - extracted
   * - Output noise with mismatch (uVrms)
     - 1.8 V, 10 mA, 8 samples at ss_cold and ff_hot
     - 15.7
     -
     - 20.8
     - at most 60
     - extracted
   * - Reference noise ratio
     - 1.8 V, 10 mA, tt only
     -
     - 0.227
     -
     - at most 0.4
     - extracted
   * - Reference noise ratio
     - 1.8 V, 10 mA
     - 0.223
     - 0.223
     - 0.224
     - at most 0.4
     - model
   * - Model against transistors, integrated noise (%)
     - 1.8 V, 10 mA
     - 2.94
     - 2.99
     - 3.07
     - at most 20
     - model and extracted
   * - Loop phase margin (deg)
     - 0.1 and 20 mA, both ranges
     - 52.4
     - 57.9
     - 71.5
     - at least 45
     - extracted
   * - Loop phase margin (deg)
     - no load, both ranges
     - 52.7
     - 54.7
     - 56.2
     - at least 45
     - extracted
   * - Phase valley margin (deg)
     - 0, 0.1 and 20 mA, both ranges
     - 11.2
     - 11.2
     - 65.2
     - at least 10
     - extracted
   * - Dropout (mV)
     - 1.8 V, 20 mA, ss_cold only
     -
     -
     - 86.8
     - at most 300
     - extracted
   * - Supply rejection at 10 kHz (dB)
     - 1.8 V, 10 mA, 2.5 V input
     - 45.4
     - 47.0
     - 48.3
     - at least 40
     - extracted
   * - Supply rejection at 10 Hz (dB)
     - 1.8 V, 10 mA, corner supply and 2.5 V
     - 70.8
     - 75.2
     - 82.2
     - at least 55
     - extracted
   * - Supply rejection at 1 kHz (dB)
     - 1.8 V, 10 mA, corner supply and 2.5 V
     - 58.6
     - 59.2
     - 59.8
     - at least 55
     - extracted
   * - Quiescent current (uA)
     - no load, 1.8 V, corner supply
     - 78.4
     - 106.9
     - 148.8
     - at most 120 at tt, 160 at every corner
     - extracted
   * - Quiescent current with mismatch (uA)
     - 8 samples at ss_cold and ff_hot
     - 74.6
     -
     - 152
     - at most 160
     - extracted
   * - Output error (%)
     - 0.1 and 20 mA, both ranges
     - -0.012
     - 0.022
     - 0.032
     - within 2
     - extracted
   * - Output error with mismatch (%)
     - 16 samples at each corner
     - -0.35
     - 0.53
     - 0.53
     - within 1 at tt, 2 at the corners
     - extracted
   * - Load-step droop (%)
     - 0.1 to 20 mA in 1 us, both ranges
     - 2.78
     - 4.00
     - 4.39
     - at most 5
     - extracted
   * - Load-step overshoot (%)
     - 20 to 0.1 mA in 1 us, both ranges
     - 3.18
     - 3.89
     - 4.15
     - at most 5
     - extracted
   * - Power-up settling to 2% (ms)
     - 10 mA, both ranges
     - 5.8
     - 6.9
     - 6.9
     - at most 10
     - extracted
   * - Power-up peak input current (mA)
     - 10 mA, both ranges, 10 us and 10 ms ramps
     - 14.1
     - 20.9
     - 20.9
     - at most 40
     - extracted
   * - Power-up dip after the first rise (%)
     - 10 mA, both ranges, 10 us and 10 ms ramps
     - 0.07
     - 0.80
     - 28.4
     - at most 1
     - extracted, open
   * - Soft start, REFSS from 50% to 95% of REF (ms)
     - 10 mA, both ranges, both ramps
     - 1.14
     - 1.73
     - 2.49
     - at least 1
     - extracted
   * - Range step up, settling to 2% (ms)
     - 0, 0.1 and 20 mA, tt only
     - 0.048
     - 0.065
     - 0.065
     - at most 10
     - extracted
   * - Range step down, settling to 2% (ms)
     - 0, 0.1 and 20 mA, tt only
     - 0.30
     - 41
     - 41
     - at most 80
     - extracted
   * - Pass device on-resistance (Ohm)
     - Vsg 1.8 V
     - 4.07
     - 4.28
     - 4.67
     - at most 10
     - schematic
   * - Bias supply sensitivity (%/V)
     - VIN 2.0 V to 3.6 V
     - 1.93
     - 2.16
     - 2.58
     - at most 5
     - schematic

The power-up dip is the one row that misses a limit at the locked corners.
It reaches 1.17% at ss_cold (1.2 V range, 10 us ramp) and 28.4% at ff_hot with
a 10 ms ramp, because the soft start begins while VIN is still too low for the
amplifiers' NMOS input pairs. Inrush stays at or below 21 mA in every case.

Typical curves
--------------

The plots are made by ``make datasheet`` from fresh ``signoff sim`` runs on the
extracted core, and each names the commit and bench that made it.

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

Power-up with a 100 us input ramp, 10 mA, both ranges, tt.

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
     - 17.90
     - 2.99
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
     - 20.72
     - 3.07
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

Power-up
   A soft start on the reference side brings REFSS up to REF in more than
   1 ms. While it ramps, HOLD keeps the droop pull-down off and adds a 16 uA
   pull-up on GATE. With the divider tap read during HOLD, VOUT sits 2 to 4%
   below nominal until HOLD falls (near 7 ms at tt in the power-up plot) and
   then steps to its final value. Power-up settles within 6.9 ms, with at
   most 21 mA of input current. The dip after the first rise is not yet within 1% at every
   corner (see above), so a load that cannot tolerate a brief fall of VOUT
   during start-up should stay in reset until power-up has settled. There is
   no restart after a supply dip, and about 80 mA flows when VIN recovers.

Range changes
   Going from 1.2 V to 1.8 V settles within 0.075 ms with at most 0.73%
   overshoot (tt in CI; ss_cold and ff_hot from ``make rangestep-corners`` on
   commit 57faed1). Going from 1.8 V to 1.2 V relies on the load to
   discharge the output, because a PMOS pass device cannot sink. With no
   load it takes up to 43.8 ms (ss_cold), 6.8 ms at 0.1 mA and 0.36 ms at
   20 mA.

Load steps
   A 0.1 mA to 20 mA step with 1 us edges droops by at most 4.39% (1.2 V
   range, ss_cold) and the 20 mA to 0.1 mA step overshoots by at most 4.15%.
   The output is back within 0.5% of its settled value 0.90 to 1.01 ms
   after the load rises and 0.64 to 1.19 ms after it falls, the slowest
   being ss_cold on the 1.2 V range. The recovery follows R3 (C3 + C4), the
   feedback network's slow node.

Drawn core
----------

The error amplifier, the auxiliary amplifier and the feedback network are
drawn with Magic's device generators and pass DRC in Magic and KLayout with
zero errors and LVS with an exact match. The pass device and the bias are
not drawn yet.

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

- The power-up dip misses its 1% limit at ss_cold and ff_hot, and at three
  crossings outside the locked corners (up to 71.3% at ss, -40 C with low R
  and C and a 10 ms ramp).
- Outside the locked corners, the EA's white noise reaches 44.1 nV/rtHz at
  125 C (limit 40) and the 1 kHz supply rejection falls to 53.6 dB at ff,
  125 C with high R and C, 2.5 V (limit 55). See ``doc/crossings.rst``.
- There is no restart after a supply dip, VOUT is 2 to 4% low while HOLD is
  high, HOLD has little margin at low VIN, and the leakage of the soft-start
  nodes at 125 C is not modelled.
- The kit gives the conducting native switches NaN channel noise, so no noise
  figure here includes them. Their 240 Ohm would add 2.8 nV/rtHz at the EA
  input.
- The pass device and the bias are schematic, and only one output capacitor
  has been simulated.
