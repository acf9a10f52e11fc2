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
     - -83.6
     - -83.6
     - -75.7
     - dBc
     - ≤ -60
     - extracted
   * - THD with mismatch
     - 2 mV peak, 30 samples per corner
     - -84.4
     - n/a
     - -72.3
     - dBc
     - ≤ -60
     - extracted
   * - THD with mismatch, 1.62 V
     - fast_hot at 1.62 V, 30 samples
     - -79.5
     - n/a
     - -74.5
     - dBc
     - ≤ -60
     - extracted
   * - Gain into the sampling capacitor
     - 2 pF reset to VSS, 2.6 us track, 8 samples per period
     - 45.3
     - 46.2
     - 46.9
     - dB
     - 44 to 48
     - extracted
   * - THD into the sampling capacitor
     - 2 pF reset to VSS, 2.6 us track, harmonics 2 and 3
     - -80.6
     - -80.6
     - -72.6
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
     - -101
     - -96.2
     - -90.5
     - dB
     - ≤ -84
     - extracted
   * - Supply rejection with mismatch
     - as above, 30 samples per corner
     - -105
     - n/a
     - -73.3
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
   * - Rejection against the plain bridge
     - worst from 20 Hz to 50 kHz, ±1%, mismatch off
     - -16.2
     - -14.7
     - -13.7
     - dB
     - ≤ 0
     - extracted
   * - Balance loop crossover
     - ±1%
     - 84.6
     - 118
     - 147
     - Hz
     - ≤ 200
     - extracted
   * - Balance loop crossover, ff cold
     - -20 C, 1.62 and 1.98 V, low RC
     - 117
     - n/a
     - 154
     - Hz
     - ≤ 200
     - extracted
   * - Balance loop phase margin
     - ±1%
     - 88.1
     - 88.4
     - 88.8
     - deg
     - ≥ 60
     - extracted
   * - Gain stage and gate CM loop margin
     - least of the two loops
     - 80.2
     - 80.6
     - 80.6
     - deg
     - ≥ 60
     - extracted
   * - Bias core and VG_CM replica margin
     - least of the two loops
     - 70.8
     - 71.4
     - 73.8
     - deg
     - ≥ 60
     - extracted
   * - Start-up time
     - 10 us and 1 ms supply ramps, output within 5 mV
     - 5.15
     - 6.04
     - 7.01
     - ms
     - ≤ 10
     - extracted
   * - Start-up time, part imbalance
     - 0, ±0.3%, ±0.5%, both ramps
     - 0.241
     - 4.15
     - 5.64
     - ms
     - ≤ 10
     - extracted
   * - Start-up after a supply outage
     - 100 us at 0 V, 10 us and 1 ms returns, ±1%
     - 5.11
     - 5.94
     - 6.87
     - ms
     - ≤ 10
     - extracted
   * - Bias settling
     - within 5% after the supply ramp
     - 7.47
     - 282
     - 689
     - us
     - ≤ 1000
     - extracted
   * - Gain error after overload
     - 10 ms after 5 ms of 20 mV peak, -1%
     - 0.000981
     - 0.00111
     - 0.00122
     - dB
     - ≤ 0.5
     - extracted
   * - Balance after overload
     - residual back within 5 mV at VOUT, -1%
     - 2.18
     - 2.36
     - 2.36
     - ms
     - ≤ 10
     - extracted
   * - Settling after a VBR step
     - 5% of VBR up and down, VOUT within 5 mV, -1%
     - 0
     - 0
     - 0.433
     - ms
     - ≤ 10
     - extracted
   * - Settling after IBIAS returns
     - IBIAS at zero for 5 ms, VOUT within 5 mV, -1%
     - 5.16
     - 5.87
     - 6.79
     - ms
     - ≤ 10
     - extracted
   * - Power, bridge excluded
     - 1.8 V
     - 0.274
     - 0.274
     - 0.274
     - mW
     - ≤ 0.5
     - extracted
   * - Model gain error
     - 22 kHz, against the transistors
     - 0.00044
     - 0.000487
     - 0.00064
     - dB
     - ≤ 0.5
     - model
   * - Model loop crossover
     - +1%, block runs of the corner
     - 87.6
     - 120
     - 147
     - Hz
     - ≤ 200
     - model
   * - Model crossover error
     - against the loop bench, +1%
     - 1.40
     - 2.22
     - 3.61
     - %
     - ≤ 10
     - model
   * - Model feedthrough error
     - against psr with mismatch off, ±1%
     - 1.78
     - 3.84
     - 6.72
     - dB
     - ≤ 3
     - model
