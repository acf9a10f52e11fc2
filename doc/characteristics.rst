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
     - 45.3
     - 46.2
     - 46.9
     - dB
     - 44 to 48
     - extracted
   * - Gain after start-up
     - 1 mV peak carrier from power-up, ±1%
     - 45.3
     - 46.2
     - 46.9
     - dB
     - 44 to 48
     - extracted
   * - THD
     - 2 mV peak, harmonics 2 to 5
     - -83.8
     - -83.8
     - -75.9
     - dBc
     - ≤ -60
     - extracted
   * - THD with mismatch
     - 2 mV peak, 30 samples per corner
     - -84.7
     - n/a
     - -68.4
     - dBc
     - ≤ -60
     - extracted
   * - THD with mismatch, 1.62 V
     - fast_hot at 1.62 V, 30 samples
     - -79.5
     - n/a
     - -70.9
     - dBc
     - ≤ -60
     - extracted
   * - Gain into the sampling capacitor
     - 2 pF reset to VSS, 8 samples per period
     - 45.3
     - 46.2
     - 46.9
     - dB
     - 44 to 48
     - extracted
   * - THD into the sampling capacitor
     - as above, harmonics 2 and 3
     - -81.0
     - -81.0
     - -72.8
     - dBc
     - ≤ -60
     - extracted
   * - Input noise density
     - 21.5 to 22.5 kHz, bridge included
     - 11.8
     - 11.9
     - 12.2
     - nV/rtHz
     - ≤ 20
     - extracted
   * - Dynamic range
     - 2 mV peak against the noise in 1 kHz
     - 71.3
     - 71.5
     - 71.5
     - dB
     - ≥ 70
     - extracted
   * - Supply rejection, mismatch off
     - VDD and VBR together, 22 kHz, ±1%
     - -80.5
     - -78.1
     - -77.6
     - dB
     - ≤ -72
     - extracted
   * - Supply rejection with mismatch
     - as above, 30 samples per corner
     - -104
     - n/a
     - -66.6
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
     - 70.5
     - 102
     - 128
     - Hz
     - ≤ 200
     - extracted
   * - Balance loop crossover, ff cold
     - -20 C, 1.62 and 1.98 V, low RC
     - 152
     - n/a
     - 161
     - Hz
     - ≤ 200
     - extracted
   * - Balance loop phase margin
     - ±1%
     - 88.1
     - 88.4
     - 88.9
     - deg
     - ≥ 60
     - extracted
   * - Gain stage and gate CM loop margin
     - least of the two loops
     - 79.6
     - 79.9
     - 80.2
     - deg
     - ≥ 60
     - extracted
   * - Start-up time
     - 10 us and 1 ms supply ramps, output within 5 mV
     - 4.15
     - 5.32
     - 5.40
     - ms
     - ≤ 10
     - extracted
   * - Start-up time, part imbalance
     - 0, ±0.3%, ±0.5%, both ramps
     - 0.01
     - 2.51
     - 7.75
     - ms
     - ≤ 10
     - extracted
   * - Bias settling
     - within 5% after the supply ramp
     - 9.94
     - 282
     - 689
     - us
     - ≤ 1000
     - extracted
   * - Power, bridge excluded
     - 1.8 V
     - 0.352
     - 0.352
     - 0.352
     - mW
     - ≤ 0.5
     - extracted
   * - Model gain error
     - 22 kHz, against the transistors
     - 0.000389
     - 0.00044
     - 0.000524
     - dB
     - ≤ 0.5
     - model
   * - Model loop crossover
     - +1%, block runs of the corner
     - 72.0
     - 102
     - 125
     - Hz
     - ≤ 200
     - model
   * - Model crossover error
     - against the loop bench, +1%
     - 0.666
     - 0.666
     - 2.23
     - %
     - ≤ 10
     - model
   * - Model feedthrough error
     - against psr with mismatch off, ±1%
     - 0.237
     - 0.246
     - 0.592
     - dB
     - ≤ 3
     - model
