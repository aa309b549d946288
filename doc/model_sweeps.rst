.. Written by make model-sweeps (scripts/model_sweeps.tcl) from signoff sim runs of the model bench at tt.

Output noise, 10 Hz to 100 kHz, 1.8 V range, tt (3.3 V), 27 C, against load current:

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - Model (uVrms)
     - Transistors (uVrms)
     - Error (%)
     - Model reference ratio
     - Loop crossover (kHz)
   * - 0.1
     - 14.18
     - 14.44
     - 1.8
     - 0.102
     - 2.3
   * - 1
     - 15.91
     - 16.32
     - 2.5
     - 0.151
     - 18.2
   * - 5
     - 17.09
     - 17.59
     - 2.9
     - 0.207
     - 66.1
   * - 10
     - 17.37
     - 17.90
     - 3.0
     - 0.223
     - 95.5
   * - 20
     - 17.52
     - 18.06
     - 3.0
     - 0.231
     - 125.9

Output noise, 10 Hz to 100 kHz, 1.8 V range, tt (3.3 V), 10 mA, against temperature:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Model (uVrms)
     - Transistors (uVrms)
     - Error (%)
     - Model reference ratio
     - Loop crossover (kHz)
   * - -40
     - 15.47
     - 15.94
     - 3.0
     - 0.228
     - 109.7
   * - 0
     - 16.64
     - 17.15
     - 3.0
     - 0.225
     - 100.0
   * - 27
     - 17.37
     - 17.90
     - 3.0
     - 0.223
     - 95.5
   * - 85
     - 18.84
     - 19.42
     - 3.0
     - 0.219
     - 85.1
   * - 125
     - 19.78
     - 20.39
     - 3.0
     - 0.216
     - 79.4
