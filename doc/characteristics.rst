.. Generated file, do not edit. Written by tcl/characteristics.tcl
   (make characteristics) from spec/values.csv of
   signoff run signoff/huab.toml, the run that make test makes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Gain, bridge signal to VOUT
     - 22 kHz, ±1% imbalance
     - 45.4
     - 46.1
     - 46.7
     - dB
     - 44 to 48
     - extracted
   * - Gain after start-up
     - 1 mV peak carrier from power-up, ±1%
     - 45.4
     - 46.1
     - 46.7
     - dB
     - 44 to 48
     - extracted
   * - THD
     - 2 mV peak, harmonics 2 to 5
     - -84.0
     - -84.0
     - -80.3
     - dBc
     - ≤ -60
     - extracted
   * - THD with mismatch
     - 2 mV peak, 30 samples per corner
     - -84.8
     - n/a
     - -78.1
     - dBc
     - ≤ -60
     - extracted
   * - Input noise density
     - 21.5 to 22.5 kHz, bridge included
     - 11.3
     - 11.3
     - 11.4
     - nV/rtHz
     - ≤ 20
     - extracted
   * - Dynamic range
     - 2 mV peak against the noise in 1 kHz
     - 71.8
     - 71.9
     - 72.0
     - dB
     - ≥ 70
     - extracted
   * - Supply rejection, mismatch off
     - VDD and VBR together, 22 kHz, ±1%
     - -80.3
     - -77.9
     - -77.4
     - dB
     - ≤ -72
     - extracted
   * - Supply rejection with mismatch
     - as above, 30 samples per corner
     - -102
     - n/a
     - -68.2
     - dB
     - ≤ -64
     - extracted
   * - Plain bridge feedthrough
     - no channel, ±1%
     - -52.1
     - -52.0
     - -52.0
     - dB
     - none
     - bench
   * - Balance loop crossover
     - ±1%
     - 80.3
     - 113
     - 139
     - Hz
     - ≤ 200
     - extracted
   * - Balance loop crossover, ff cold
     - -20 C, 1.62 and 1.98 V, low RC
     - 169
     - n/a
     - 181
     - Hz
     - ≤ 200
     - extracted
   * - Balance loop phase margin
     - ±1%
     - 87.9
     - 88.1
     - 88.7
     - deg
     - ≥ 60
     - extracted
   * - Gain stage and gate CM loop margin
     - least of the two loops
     - 77.8
     - 79.9
     - 79.9
     - deg
     - ≥ 60
     - extracted
   * - Start-up time
     - 10 us and 1 ms supply ramps, output within 5 mV
     - 3.19
     - 5.46
     - 5.52
     - ms
     - ≤ 10
     - extracted
   * - Start-up time, part imbalance
     - 0, ±0.3%, ±0.5%, both ramps
     - 0.0099
     - 2.51
     - 5.29
     - ms
     - ≤ 10
     - extracted
   * - Bias settling
     - within 5% after the supply ramp
     - 9.73
     - 287
     - 695
     - us
     - ≤ 1000
     - extracted
   * - Power, bridge excluded
     - 1.8 V
     - 0.33
     - 0.33
     - 0.33
     - mW
     - ≤ 0.5
     - extracted
   * - Model gain error
     - 22 kHz, against the transistors
     - 0.000372
     - 0.00169
     - 0.00336
     - dB
     - ≤ 0.5
     - model
   * - Model loop crossover
     - +1%, block runs of the corner
     - 97.2
     - 135
     - 169
     - Hz
     - ≤ 200
     - model
