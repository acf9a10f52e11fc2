.. Generated file, do not edit. Written by tcl/noise_budget.tcl
   (make noise-table) at tt, 1.8 V, 27 C, imbalance +1%, no mismatch
   in the noise run and the worst psr mismatch sample in the supply row,
   with the core extracted from its layout, from these runs:
   signoff sim signoff/huab.toml noise --corner tt --out build/noise_budget/noise
   signoff sim signoff/huab.toml psr --corner tt --out build/noise_budget/psr

The channel's input noise is the rms density over the 21.5 to 22.5 kHz
band of a .noise run of the whole channel, divided by the gain from the
bridge's differential output to VOUT at 22 kHz, 204.86 (46.23 dB). Every
noise source is referred to the input in the same way, and the sources
are added in power by block. The core is simulated from its extracted
layout, and its devices are assigned to blocks by model and gate net.
The run is at tt, 1.8 V, 27 C with the bridge at +1% imbalance and no
mismatch.

Supply noise is assumed white at 10 uV/rtHz on VDD and VBR together. It
reaches the input through the supply rejection at 22 kHz of the worst of
30 mismatch samples at each of +1% and -1% imbalance, -74.27 dB (sample
7 at +1%), in the same corner, supply and temperature.

The contribution of each block is given in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Density (nV/rtHz)
     - Share (%)
   * - Bridge gauges
     - 4.08
     - 11.4
   * - Balancing pair
     - 0.31
     - 0.1
   * - Preamplifier pair
     - 6.58
     - 29.7
   * - Preamplifier loads
     - 2.64
     - 4.8
   * - Preamplifier tail
     - 0.00
     - 0.0
   * - Gain stage (gainamp, gainreplica, gainfb)
     - 8.59
     - 50.5
   * - Balance loop (loopgm, gatecm)
     - 0.69
     - 0.3
   * - Bias
     - 1.00
     - 0.7
   * - Core dummy devices
     - 0.00
     - 0.0
   * - Supply, 10 uV/rtHz at -74.27 dB (worst mismatch sample)
     - 1.93
     - 2.6
   * - Total
     - 12.08
     - 100.0

The largest contributor is the gain stage (gainamp, gainreplica,
gainfb), with 50.5% of the noise power. Without the supply the total is
11.92 nV/rtHz, which is the noise bench's vn_nv. The bridge row is
within 1% of the thermal noise of the 1 kohm gauges at 300 K, 4.075
nV/rtHz at this imbalance. The bias row holds the bench's 10 Mohm
reference resistor at IBIAS as well. The core's 12 dummy devices, with
every terminal on one net, are counted on their own row.

The table is written by tcl/noise_budget.tcl from the two runs below.
The noise bench writes the band total of every noise source to
noise_budget.out in its run folder. The supply rejection is the largest
psr_db (VDD and VBR rippled together) among the psr bench's mismatch
samples, which run with sign-off's fixed seeds.

::

   signoff sim signoff/huab.toml noise --corner tt --out build/noise_budget/noise
   signoff sim signoff/huab.toml psr --corner tt --out build/noise_budget/psr
