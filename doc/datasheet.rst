===============================================
HUAB readout channel for piezoresistive bridges
===============================================

1. Description
==============

HUAB is the analog readout channel of a piezoresistive MEMS magnetometer
on SKY130. It amplifies the 22 kHz carrier of a Wheatstone bridge of four
1 kohm gauges by 46 dB into a single-ended output for an ADC, and it
rejects the noise on the bridge supply by feedback balancing of the bridge.

A triode pfet_01v8 (MPA, MPB) sits in series with each bridge branch. A
slow loop senses the preamplifier's differential output and steers the two
gates until the DC part of that output is zero. The gates' mean is held
at VG_CM, which a triode replica of the balancing device sets so that its
Rds is a fixed fraction of a poly resistor. The loop's crossover then
follows that ratio, the MIMs and loopgm's bias rather than the pair's
threshold and mobility. Each gate holds 20.2 pF of cap_mim_m3_1. Ten of
its sixteen units go to VBR and hold Vgs at the carrier, so ripple on VBR
cannot modulate Rds through the gate. Six go to the device's own drain
(BRA, BRB), so the gate follows part of the Vsd ripple, which cancels the
growth of Rds with Vsd in triode. The balanced bridge then passes only the
ripple that the channel's own offset leaves. The technique follows "Supply-noise rejection of the
Wheatstone bridge: application to piezoresistive MEMS" (translated title),
sections 3 and 4.

::

   VBR --+------------------+--------------------------------+
         |                  |                                |
        CA  MPA        MPB  CB        balpair                bias: cascode mirrors,
         |  |GA          GB|  |                              constant-gm core,
         +--+--CAD    CBD--+--+                              VG_CM triode replica, VCM
            |   |      |   |                                   |
           BRA--+      +--BRB                                  |
            R1             R2        gauges (testbench)        | IPRE IGA ILGM IGCM
            +-- INP   INN --+                                  | VG_CM VCM
            R3             R4                                  |
   VSS -----+---------------+
                 INP, INN --> preamp --OUTP/OUTN--> gainfb + gainamp --> VOUT
                                           |                      VCM
                                           +--> loopgm --> GA, GB
                                                  ^ CMC, PDN, BOOST_N
                                                gatecm (gate mean at VG_CM)

The preamplifier and the balancing pair with its capacitors form the drawn
core (huab_core). The gain stage is a two-stage Miller amplifier (gainamp)
in a resistive difference network (gainfb) referred to VCM. A second copy
of gainfb with OUTP and OUTN swapped, closed by a quarter-current copy of
the amplifier (gainreplica) whose output is not used, gives each
preamplifier output the same load, one input resistor into a virtual
ground. The preamplifier pair's n-well is on VDD, which keeps its Vsd at
the hot, low-supply end. The gauges are part of the testbench, not of the
IP.

2. Pins
=======

The channel's pins are listed in the following table.

=========  =========  ==================================================  ==========================
Pin        Type       Function                                            Range
=========  =========  ==================================================  ==========================
VDD        supply     Channel supply                                      1.62 to 1.98 V
VBR        supply     Bridge top rail, balancing pair sources and          equal to VDD, same ripple
                      n-well, MIM bottom plates, VG_CM replica
VSS        ground     Common ground of channel and bridge                 0 V
IBIAS      input      Bias current into an NMOS cascode diode             10 uA
BRA, BRB   output     Balancing PMOS drains, to the bridge branches       0.9 mA each at 1.8 V
INP, INN   input      Bridge midpoints                                    about VBR / 2, ±1% imbalance
VOUT       output     Output centred on VCM, drives the ADC capacitor     2 pF load
VCM        output     Output reference for the ADC                        0.81 to 0.84 V
=========  =========  ==================================================  ==========================

3. Operating conditions
=======================

Every figure of section 4 holds over the conditions in the following
table.

=================================  ================================
Condition                          Range
=================================  ================================
Supply VDD, VBR                    1.62 to 1.98 V
Temperature                        -20 to 85 C
Bridge                             four 1 kohm gauges at 300 K
Bridge imbalance                   up to ±1%
Carrier                            22 kHz, up to 2 mV peak at INP - INN
Bias current                       10 uA, 10 Mohm and 1 pF source
Output load                        2 pF, fixed or sampled (8 per period,
                                   reset to VSS, then tracked for
                                   2.6 us). A 1 us track fails the THD
                                   limit at the hot, low-supply end.
=================================  ================================

4. Electrical characteristics
=============================

The table below is written by tcl/characteristics.tcl from the values of
`signoff run signoff/huab.toml` (`make test`, then `make
characteristics`). Min and Max are over the corners tt (1.8 V, 27 C),
slow_cold (ss, 1.62 V, -20 C) and fast_hot (ff, 1.98 V, 85 C), both
imbalance signs and, where the conditions say so, 30 mismatch samples.
Typ is the mean of the tt runs without mismatch. The source "extracted"
means the whole channel with the core extracted from its layout
(capacitance only) and the other blocks from their schematics with
estimated wire loads. "model" means the real-number model of section 7
with the parameters of each corner's block runs.

.. include:: characteristics.rst

The figures at the crossings of the supply, temperature, process and
passive ranges are given in the design review. Three cases found there
are rows of their own in signoff/huab_crossings.toml: THD with 30
mismatch samples at fs, 85 C, 1.62 V with high RC; the loop crossover and
phase margin with 30 mismatch samples at the cold fs and ff crossings;
and start-up at ±0.3 % with 10 mismatch samples at sf, 85 C, 1.98 V with
low RC and at ss, -20 C, 1.62 V with resistors low and capacitors high.

The curves below are from `make plots`, at tt with the core extracted and
the bridge at +1%.

.. image:: gain_frequency.png

.. image:: loop_gain.png

.. image:: psr_frequency.png

.. image:: startup.png

5. Noise
========

.. include:: noise_table.rst

The input noise spectrum below is from `make plots`, at tt with the core
extracted.

.. image:: noise_spectrum.png

6. Balancing technique and its limits
=====================================

The loop settles the bridge so that the preamplifier's input equals minus
its own offset. What passes from VBR to the input is then the sum of four
residuals.

1. Offset. The bridge is left unbalanced by the input offset Vos, so
   Vos / VBR of the ripple reaches the input. This term dominates with
   mismatch. The input pair is sized for it (eight cells of 625.5/2 um per
   device), and nothing is trimmed.
2. Triode drain dependence. The balance equalises the large-signal
   resistances of MPA and MPB, but ripple sees their small-signal
   resistances. At 1% imbalance the weak device is in moderate inversion,
   and with Vsg held this term is 1.75e-4 of the ripple at the input at
   tt (the model's core run). The six holding units on each drain make
   the gate follow part of the device's Vsd ripple, which cancels all but
   a few per cent of it.
3. Finite loop gain. The gate leakage of loopgm leaves a DC loop gain of
   42 to 46 dB, so 0.5 to 0.8% of the imbalance stays on the bridge.
4. Paths around the bridge. The gate ripple that the MIMs do not hold, the
   preamplifier's common-mode rejection of the half ripple on INP and INN,
   and the gain stage and references on VDD.

Without the channel, the same bridge passes -52 dB of its supply at 1%
imbalance. At 22 kHz, with the balancing and mismatch off, the channel
reaches -90.5 to -101.3 dB at the three corners and -86.9 dB at worst over
the 27 crossings (core extracted), where the triode term alone would
leave -75 to -78 dB. With 30 mismatch samples per corner the worst
sample is the figure in section 4. A route that brings 50 fF more from
one gate or both to VSS moves the worst sample at slow_cold to -70.5 dB
(row psr_gates_load), and the drawn core holds 8.5 fF from GA and 7.4 fF
from GB to VSS.

Below the carrier the loop holds the bridge balanced against ripple as
well, and VG_CM follows VBR, so the channel passes less supply ripple than
the plain bridge at every frequency from 20 Hz to 50 kHz (row
psr_below_carrier, supply rejection curve of section 4).

The loop must stay a hundred times below the carrier, so it takes up to
7.52 ms to balance the bridge after power-up or after a supply outage.
That is the worst of the start-up rows of `make test`, mismatch
included, at ss, -20 C, 1.62 V with resistors low and capacitors high
(row startup_mismatch_ss_cold). An imbalance beyond the
gates' range (the gates work from about 0.04 V to VDD - 0.1 V) cannot be
balanced, and the feedthrough then rises towards that of the plain
bridge.

6.1 Offset budget
-----------------

The residual imbalance of a mismatch sample is the preamplifier's input
offset less loopgm's offset divided by the preamplifier's DC gain (7.0 at
slow_cold to 8.4 at fast_hot). `make offset-budget` runs the psr row's 30
samples on the schematic, takes the worst sample at each corner, and runs
copies of its deck with mismatch on in one source at a time. A source is
switched off by parameters inside its own cell (the kit's MC_MM_SWITCH,
or the mismatch parameter of one model where a cell is split), so every
other device keeps its draw. The shares of the worst sample are given in
the following table, on the schematic, as built (sample 8) and for a
trial with loopgm's units at four times the area (sample 2), which was
not kept (design notes, 3.9). Mismatch draws follow instance order, so
the two netlists are different dies.

=================================  ======  =========  ========  ======  =========  ========
Share of the residual (uV)         As built                     loopgm trial
---------------------------------  ---------------------------  ---------------------------
Corner                             tt      slow_cold  fast_hot  tt      slow_cold  fast_hot
=================================  ======  =========  ========  ======  =========  ========
Imbalance of the worst run         -1%     -1%        +1%       -1%     -1%        +1%
Preamplifier input pair            -78.3   -78.4      -78.2     -301.7  -302.0     -300.7
Preamplifier loads                 -133.2  -124.3     -145.8    -49.0   -45.8      -53.6
loopgm                             -98.4   -112.2     -88.5     -70.7   -79.5      -65.8
Gain stage                         -8.6    -10.0      -7.7      9.0     10.5       7.9
gatecm, bias, balancing pair       -2.2    -2.2       2.6       1.3     1.3        -1.6
Mismatch off                       27.9    28.5       -37.7     14.4    14.2       -23.1
Interaction                        -0.3    -0.5       -0.2      0.4     0.4        0.4
Residual                           -293.2  -299.0     -355.4    -396.4  -400.9     -436.5
psr (dB)                           -74.01  -72.64     -75.14    -72.24  -70.99     -73.25
=================================  ======  =========  ========  ======  =========  ========

loopgm's share is its offset at its input over the preamplifier's gain.
As built, that offset is 0.75 to 0.78 mV in sample 8, from its input
pair and its fold mirrors (about 0.38 mV each). In the trial it was
0.55 mV in sample 2, from its input pair (0.31 mV) and its gate sources
(0.30 mV). Sample 2's pair and loads are the same die in both netlists,
and as built loopgm's share of +85 uV at slow_cold cancels part of its
pair's -302 uV.

The kit's models hold threshold mismatch and poly sheet mismatch only
(the current factor term is not in the models, so beta mismatch is zero
in every simulation). The Pelgrom coefficients of the kit for the
difference of two devices are listed below.

=========================  ====================================
Device                     Coefficient
=========================  ====================================
pfet_01v8_lvt              A_VT = 15.4 mV um
pfet_01v8                  A_VT = 8.3 mV um
nfet_01v8                  A_VT = 4.7 mV um
res_high_po body           A_R = 2.9 % um
res_high_po head           4.3 ohm per head at 2.85 um width
=========================  ====================================

The preamplifier pair works in weak inversion, so its threshold
difference refers to the input one to one, and a load difference refers
as dR/R over gm/I (about 20 per volt). loopgm's spread is the measured
sigma at its input over 30 samples (0.62 mV as built, 0.45 mV in the trial)
over the gain at slow_cold, because its stacked units do not average
their thresholds evenly. The spread of each source at the input is listed
in the following table.

=========================  ========================================  =======  ==================================
Source                     Area                                      Sigma    Needed for -72 dB
=========================  ========================================  =======  ==================================
Preamplifier input pair    10,008 um^2 per device (8 x 625.5/2)      154 uV   5.3 times its area alone, or 4
                                                                              times with the loads at 1.6 times
Preamplifier loads         8 segments of 2.85 x 29.25 um per load    63 uV    cannot hold the row alone
loopgm as built            pair 800 um^2, sinks 4 x 4/20 in series   89 uV    cannot hold the row alone
loopgm trial               pair 3200 um^2, sinks 8 x 8/20 in series  64 uV    cannot hold the row alone
=========================  ========================================  =======  ==================================

In the worst run at slow_cold a residual of about -352 uV from mismatch
gives -72 dB, so psr_stretch at 3.14 sigma of the residual (the figure
that the worst of 30 samples needs) requires a sigma of at most 112 uV.
The sources above add to 189 uV as built and 178 uV in the trial, and the
psr row's 30 samples read 152 to 160 uV as built and 146 to 149 uV in the
trial,
so the table's areas hold some margin. The preamplifier pair alone
exceeds 112 uV, so no other source can hold the row, and both the pair
and the loads are in the drawn core. loopgm's gate sources (four 5/20
pfet_01v8 in series, matched to gatecm's CMC diode units) were its
largest term in the trial.

7. Real-number model
====================

model/huab.sv is a SystemVerilog module (huab) with real-valued ports
named as the pins, for the chip's own simulations in Icarus Verilog
(iverilog -g2012) or any simulator with real ports. Its equations are the
following.

- Preamplifier and gain stage are gains with one pole each, and VOUT is
  clipped to the rails less the measured output headroom. The
  preamplifier also converts its input common mode and VDD by the gains
  of its block run.
- loopgm is a tanh transconductance whose current integrates on each gate
  capacitance, with its output conductance as a leak. gatecm pulls the
  gates' mean towards VG_CM, which follows VBR, and each gate is clipped
  to its range. Each gate takes a share of the supply ripple that moves
  with its Vsg.
- Each balancing device follows id = beta (Veff - k Vsd / 2) Vsd, with
  Veff = s ln(1 + exp((Vsg - Vth) / s)), into a 2 kohm branch, so the
  loop gain follows the Rds slope at the operating point and the weak
  device's moderate inversion is held.
- The input offset is a parameter added to INP - INN.

The model bench (`signoff sim signoff/huab.toml model --corner tt`) takes
every parameter from a run of its own block at the same corner
(benches/model): the core loaded by the gain stage with its gates on an
ideal servo, the gain stage alone at the core's output common mode into
2 pF, loopgm and gatecm on the core's gates, and loopgm alone. It then
runs the channel's gain, its psr at plus and minus 1% and the loop
bench's injection on transistors, and compares the model with them. In
the clean-clone `make test` run of the three corners (core extracted) the
model's gain agreed within 0.001 dB and its crossover within 3.6%. Its
feedthrough was 1.78 to 6.72 dB away, outside the 3 dB of the row
model_feedthrough, which stands in signoff/pending (design notes, 8.5).
A slip at the channel's top level that moves the gain but no block run
(tests/faults/gain_stage_bias_on_preamp.patch) fails the gain row.

The model does not hold the transistors' distortion below clipping or
the start-up circuits.

The sweeps below are run through the model by `make model-sweeps`, with
the tt parameters. Their tables are committed beside the plots
(model_amplitude.csv, model_feedthrough_imbalance.csv,
model_feedthrough_offset.csv).

.. image:: model_amplitude.png

.. image:: model_feedthrough_imbalance.png

.. image:: model_feedthrough_offset.png

8. Layout
=========

The core (huab_core) is drawn by one Magic script from the kit's own
device generators and measures 250 x 422 um. From the bottom it holds
the tail and bias diode, the interleaved poly loads, the input pair as a
two-row common centroid in an n-well on VDD, the interdigitated balancing
pair with Kelvin taps from its source and drain collectors, and one array
of thirty-two 25 x 25 um MIMs inside a dummy ring. In the array, rows of
GA and GB units alternate GA, GB, GB, GA, and each of the four groups
(each gate's ten source units and six drain units) is point-symmetric
about the array's centre. It passes DRC and LVS in
`signoff run signoff/huab_core.toml`, and every channel figure of
section 4 is simulated with its extracted netlist. The other blocks are
not drawn. The gain stage's own nets and its mirror network carry
estimated wire loads.

.. image:: huab_core_layout.png
