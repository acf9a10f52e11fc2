============
Design notes
============

Each entry is a failure met while designing the channel, with its cause
and the fix. Figures are from the schematic, except where an entry says
they come from the extracted core.

1. Preamplifier
===============

1.1 Preamplifier gain short of its allocation
---------------------------------------------

The plan allocated 23 dB to the preamplifier at gm/I of 25 per volt. The
pfet_01v8_lvt pair reached only about 20 to 22 per volt at 20 uA per side
with WL of 10,000 um^2 (W/L of 2500 to 10,000 changed it by 10%), and the
output resistance of the L 2 devices and the gain stage's 150 kohm input
resistors load the 33 kohm poly loads. The loaded gain was 19.8 dB at tt.
The gain stage ratio was raised to make up the 46 dB.

1.2 Pair out of saturation at the hot, low-supply crossing
----------------------------------------------------------

At ff, 85 C, 1.62 V with resistors high, the lvt pair's Vsg was only
0.15 V, so its source sat 0.16 V above drains that carried I*RL of 0.79 V.
THD at 2 mV peak was -50 dBc there while the CI corners gave -77 dBc or
better. The loads were cut from 33 to 28 kohm (I*RL 0.55 V at 27 C), which
gave -68 dBc at the crossing, and the gain stage ratio went from 20.5 to
23.5 to keep the gain centred.

1.3 Load mismatch as large as the pair's
----------------------------------------

The psr row's worst sample was -64.4 dB against -64 dB, with a residual
sigma of 237 uV. The 1 x 85 um poly loads have a sheet mismatch of
0.0206/sqrt(WL), 0.22% each, which refers to the input as about 0.15 mV,
as much as the input pair. Loads of 2 x 170 um (four times the area, the
same value) cut the residual sigma to 185 uV and gave -66.1 dB.

1.4 Pair Vsd at fs, 85 C, 1.62 V
--------------------------------

With slow NMOS and fast PMOS at 85 C and 1.62 V, resistors high, the lvt
pair's Vsg fell to about 0.15 V and its drains at I*RL of 0.67 V left it
0.21 V of Vsd. Its output conductance then moved with the swing, and any
difference between the two outputs' swings, from the gain stage load or
from mismatch, became second harmonic. With the 600 kohm input resistors
of the first attempt in 2.6, the preamplifier's output held -66.3 dBc of
it in the worst of 30 schematic samples. The pair's n-well moved from the
tail to VDD. The body effect lifts |Vth| by up to 0.15 V where the tail
has room, and little at slow_cold, where it has not. Vsd is now 0.36 V
at the crossing, and the tail keeps 0.24 V at slow_cold (0.30 V before).
In the same runs the second harmonic fell to -84.1 dBc worst of 30, and
psr with mismatch off moved by less than 0.2 dB at tt and slow_cold,
since VDD reaches the pair's body only in common mode.

2. Gain stage
=============

2.1 Noise of the first cut
--------------------------

The first gainamp had 31 nV/rtHz at its input because its NMOS mirror had
more gm than the input pair (94 against 78 uS). A long, low-gm/I mirror
(28/14), a W/L 68 pair and a 24 uA tail brought it to 24 nV/rtHz at tt.

2.2 Phase margin lost to the feedback resistors
-----------------------------------------------

With 0.69 um wide 150 kohm units, about 0.42 pF spread along Rf, and the
pair's gate capacitance at the summing node, left 50 degrees at 0.5 MHz.
Units 0.35 um wide, a 53 fF lead capacitor across each Rf and a 65 kohm
nulling resistor restored more than 65 degrees at every corner.

2.3 Reference pin too low at slow_cold
--------------------------------------

Self-cascode mirrors of pfet_01v8 needed 1.2 V of Vsg, which left the IBN
pin at 0.41 V at slow_cold, too low for the bias cell's cascoded sink.
pfet_01v8_lvt mirrors put it at 0.88 V.

2.4 Output range at the hot, low-supply crossing
------------------------------------------------

The linear range was 0.41 to 1.36 V at ff, 85 C, 1.62 V, because the
driver's Vdsat was 0.26 V. A wider self-cascode unit, a 14/4 driver and
L 2 input devices gave 0.30 to 1.41 V.

2.5 Resistor bodies on a hidden ground
--------------------------------------

The first gainfb tied its 39 poly bodies to GND, a global node, because the
cell had no ground pin. That joins the bodies to ground only by name, which
a layout check of the cell would not see. gainfb now has a VSS port, and the
bodies sit on it.

2.6 Unequal load on the preamplifier outputs
--------------------------------------------

A single-ended difference amplifier loads its two inputs unequally: OUTN
drives one input resistor into a virtual ground that follows OUTP, and
OUTP sees the long divider to VCM. The preamplifier outputs therefore
carried a carrier common mode of about 9% of the differential signal,
and at fs, 85 C, 1.62 V its second harmonic set THD (-61.1 dBc without
mismatch, extracted core). Three fixes were tried, each at that crossing.

1. Input resistors four times longer (600 kohm) cut the imbalance of the
   loads fourfold, and THD reached -61.8 dBc worst of 30 samples, but the
   resistors' own noise took the channel to 16.8 nV/rtHz at tt.
2. A second gainamp as an inverter about VCM drove the reference end of
   gainfb, which makes both inputs virtual grounds at the preamplifier's
   common mode. THD was -74.9 dBc, but the gain loop now also closed
   through the inverter, and the phase margins fell to 5 to 17 degrees
   (-28 degrees at fast_hot with the reference side's lead capacitor).
3. A second copy of gainfb with OUTP and OUTN swapped, closed by a
   quarter-current copy of gainamp (gainreplica) whose output is not used.
   Each preamplifier output then sees one input resistor into a virtual
   ground that follows the other output, and the two loops are separate.
   THD was -72.6 dBc worst of 30, the margins 78 to 117 degrees, and the
   noise 12.2 nV/rtHz at tt.

The third was taken. gainreplica has no reference diode of its own and
takes its gates from gainamp's IBN, so it adds 12 uA. The heavier load on
OUTP lowers the preamplifier's loaded gain to 17.8 dB at tt, and gainfb's
ratio went from 23.5 to 26.5.

3. Balance loop transconductor and gate common mode
===================================================

3.1 No model for long single devices
------------------------------------

pfet_01v8_lvt at L 60 um gave "could not find a valid modelname", since
the 01v8 bins stop at L 20.2 um, and nfet_01v8 has no bin under W 0.42 um.
Long devices are built as series stacks of L 20 um units, and the narrowest
NMOS is 0.42 um.

3.2 Gate node resistance of 1.75 Gohm
-------------------------------------

Single L 20 um output devices at 2.5 nA had gds of about 0.28 nS each,
which would have left a DC loop gain near 25. Four L 20 um devices in
series for every sink and source give 11 to 13 Gohm at each gate with the
gates still working down to 0.1 V. The loop bench reads t0_db of 46 to
47 dB at 0.1 Hz.

3.3 Common-mode start-up stalled about 1 ms
-------------------------------------------

The first start-up detector released the pull-down 108 mV above VG_CM,
and the 2.5 nA sinks then had to finish the descent against about 14 pF of
fold-mirror gate capacitance. The detector now compares the gate-side sum
with a fixed 35 nA plus 2 nA and trips about 20 mV above VG_CM.

3.4 Start-up too slow once the preamp gain fell
-----------------------------------------------

With the loads cut (1.2), the loop crossed over at 97 Hz at slow_cold, and
start-up at +0.5% took 11.0 ms. Raising the crossover was not possible,
because fast_hot sits at 166 Hz against 200 Hz. loopgm's tail is now
raised fourfold at start-up by a timer in gatecm (a 1.4 nA source
charging 2.5 pF once the pull-down releases), and start-up takes at most
5.2 ms at the corners.

3.5 Boost turn-off disturbing the gate common mode
--------------------------------------------------

Boosting the tail alone moved the gate common mode 13 mV, which jumped
back at turn-off and kicked the output by 40 mV. A hard turn-off also
dipped it, because the fold mirrors lag the tail by tens of microseconds.
The boost now adds matching source current to each gate, all three
boost devices hang from one switch that fades out as the timer ramps, and
every boost finger is 1.5 um wide so that all fall in one model bin (with
unequal widths the common mode stepped 12 mV).

3.6 Pull-down restarting near its trip point
--------------------------------------------

At ss, -20 C, 1.98 V one mismatch sample never settled. Its gate mean
rested about 25 mV above VG_CM, at the pull-down's trip point, so the
pull-down kept re-engaging. An NMOS on PDN, driven by the boost timer,
now holds the pull-down off for good once the timer has started. 480
start-up runs with mismatch (30 samples, +-1%, both ramps, at tt,
slow_cold, fast_hot and ss, -20 C, 1.98 V) then settled within 8.8 ms. With the later gain stage and gate
common-mode changes (7.1 and 7.4) the worst of 60 runs at ss, -20 C,
1.98 V is 9.46 ms, inside the 10 ms row but with little margin, because
the boost fades late at high supply.

3.7 Start-up runs at sub-nanosecond steps, slow NMOS at 85 C
------------------------------------------------------------

With the 1 ms ramp at +1%, the startup bench took 191 s at ss, 85 C,
1.62 V, 378 s at fs, 85 C, 1.62 V and 510 s at fs, 85 C, 1.98 V, against
12 to 18 s at ff and sf, 85 C and at fast_hot (extracted core, one run
each). The slow runs spend 2,000 to 8,000 time points in the first 0.3 ms,
where steps fall to 0.26 ns. The step pattern (0.26, 0.52, 1.04 ns, then
0.26 ns again) is Newton failing at 2 ns and ngspice cutting the step by 8.

A run saving every node at ss, 85 C, 1.62 V showed the bias nodes and
gatecm's start-up detector moving smoothly through the 6 us in which the
steps collapse, so neither bias loop hunts. The nodes that change
direction there are the inner nodes of loopgm's fold diodes (fold_a_stack1
to 3, fold_b_stack1 to 3), four L 20 nfet_01v8 in series that carry no
current while the supply is below about 0.5 V. They chatter by about 1 mV
at up to 0.8 V/us. In a copy of loopgm with each fold diode stack replaced
by one L 20 device, the runs at ss, 85 C, 1.62 V and fs, 85 C, 1.98 V
took 10 and 9 s with about 1,540 time points, while replacing the sink
stacks instead left ss, 85 C at more than 170 s. A single device does
not mirror the sink stack (1.50 instead of 1.0 at tt), and a bleed current
into the fold would add its own mismatch to the gates, so the stacks stay.
Nothing in the circuit hunts there. The floating nodes are a matter of the
simulator's matrix, which leakage settles on silicon, so the startup bench
gives every node 1e14 ohm to ground (rshunt), against 5 Gohm at the gates.
With the triode replica of 4.7 in place, ten samples at +0.3 % at sf,
85 C, 1.98 V, low RC took 86 to 476 s a run before and 24 to 67 s after,
and their settling times agree within 0.04 ms but one (3.09 against
2.46 ms, where the last crossing of the 5 mV band moved).

The nanoamp outputs of the bias cell showed a second effect in the same
run. The middle nodes of MN19 with MN20 and MN21 with MN22 float while the
ramp is low, and the gate charge of the L 16 units lifted them to 1.6 V
with VDD at 0.47 V. Without the cascodes the run still took 168 s, and
ILGM rose 3 to 4.5% with 7%/V of supply dependence, so the cascodes stay.

3.8 Start-up at the cold, low-supply ss crossing
------------------------------------------------

Ten samples at ss, -20 C, 1.62 V, res low, cap high, -0.3 %, 1 ms ramp
settled in 5.3 to 10.7 ms (`signoff sim sweeps/crossings.toml startup
--samples 10`, core extracted), the slowest with 51 mV of output offset.
Near balance the two Rds are close to each other and the bridge slope is
about 0.6 of its value at 1 % (56 against 91 Hz of crossover there), so
after the boost the loop crept in with a 3.3 ms time constant. A larger
boost timer capacitor (3.3 and 5.1 pF against 2.5 pF) did not help, since
the later fade then kicked the output after the loop had settled and
ss, -20 C, 1.98 V reached 9.7 ms. The boost now raises loopgm's tail
seven times instead of four (M13 about six units, M14 and M15 half of it
each, fingers still 1.5 um), and the same ten samples settle in 2.5 to
8.3 ms. Over the 27 crossings without mismatch the slowest start-up at
0.3 % is 6.2 ms (ff, -20 C, 1.98 V).

3.9 loopgm offset over the preamplifier gain
--------------------------------------------

In the worst psr sample (sample 8, schematic) loopgm's offset of 0.75 to
0.78 mV at its input gave 89 to 112 uV of the residual, as much as the
preamplifier's pair. Its input pair and its fold mirrors gave about
0.38 mV each (offset budget, datasheet section 6.1). A pair of 160/20
(four times the area) halved the pair's term, but its deeper weak
inversion raised gm, and the crossover at tt went from 123.3 to 132.9 Hz
(+7.8%). A pair of two 80/20 units in series, which keeps W/L at 2, with
every fold diode and sink as eight 8/20 units in series, lowered loopgm's
offset sigma from 0.62 to 0.45 mV and the residual sigma over the psr
row's samples from 152 to 160 uV to 146 to 149 uV (schematic). The
crossover rose 1.7% and the phase margin fell from 88.3 to 82.1 degrees
at tt, because the fold mirrors' gate capacitance lowers their pole.

That version was not kept. Its eight-high stacks float while the supply
ramps (3.7), and one start-up run at sf, 85 C, 1.98 V, low RC took 606 s
against 14 s, while start-up at slow_cold rose from 6.9 to 8.8 ms worst
(core extracted). The residual's sigma would have fallen 4%, about
0.3 dB of psr at 3.14 sigma, and the new draws even gave a worse worst
sample (-70.99 against -72.71 dB at slow_cold), so loopgm keeps its
earlier units.

3.10 Start-up after a short supply outage
-----------------------------------------

With VDD, VBR and IBIAS at 0 V for 100 us after 12 ms of settled running,
VOUT took 18.15 ms from the start of the return to settle at slow_cold
and 10.82 ms at tt (+1 %, 10 us return, outage bench, core extracted).
Nothing discharged the boost timer's C1. Through M57's drain junction it
fell only to 0.59 V at slow_cold (0.48 V at tt), so at the return M58
held PDN low and the pull-down never acted, while the MIMs carried both
gates back up with VBR. The gates then came down at the gate common-mode
loop's slew.

gatecm now has a supply-rise reset. C2 (0.5 pF from VDD) lifts the node
reset as VDD rises, M62 empties C1, and a 5 nA copy of the bias (M59 to
M61) drains C2 once the bias runs. The collapse leaves reset 0.17 to
0.2 V below VSS, so on the 1 ms return C1 is emptied with VDD at 0.48 to
0.64 V, well before the bias starts. At power-up from zero the reset
ends 0.25 to 0.48 ms after the ramp, and the timer reaches 0.3 V 1.28 ms
after it at slow_cold against 1.25 ms before. M62 leaks 4.7 pA at
fast_hot with 1.98 V across it, against the 1.4 nA that charges C1.

A first cut with 1 pF and a 1 nA release held reset for 1.2 to 1.7 ms
after power-up and delayed the timer to 2.55 ms at slow_cold (1.82 ms
against 0.86 ms at tt), which moves the boost's fade later (3.8). The
kept values settle the outage row in 5.11 to 6.87 ms over both signs,
both return ramps and the three corners. Outside the row, with 10 us at
0 V, and with a 1 ms collapse followed by a 10 us return, slow_cold and
tt settle in 5.76 to 6.36 ms at +1 % (the same bench with its event
times as parameters, outside CI). The outage bench has not been run at
the crossings of the ranges or with mismatch.

4. Bias
=======

4.1 Nanoamp ratios drifting with corner
---------------------------------------

ILGM was 11.8 nA at slow_cold against 19.7 nA at tt. The kit's corner
threshold shift scales with a device's total width, so a 31-finger diode
and a 1-finger output moved apart. Separate single-finger units for the
nanoamp mirror and the core PMOS fixed the ratio to within 1%.

4.2 Core supply rejection
-------------------------

IPRE moved 1%/V and VCM had only -47 dB of ripple rejection, because the
core's PMOS mirror sat at the edge of saturation and the core divides its
drain errors only by ln K. Long (L 8) PMOS units, a cascode bias 0.44 V
down and a long, wide VCM cascode gave -55 to -61 dB on VCM.

4.3 VCM following absolute temperature
--------------------------------------

A core current through a resistor alone spans 0.76 to 1.07 V over the
corners. Adding an NMOS Vgs in series with the resistor balances the PTAT
and CTAT shares, and VCM stays at 0.90 to 0.93 V.

4.4 VG_CM replica input
-----------------------

The replica current's input sat at an lvt diode's Vgs (0.42 to 0.52 V),
which spread VBR/I_r by +8/-6%. A common-gate loop holds the input at 0.19
to 0.26 V, and the spread is now -2.9 to +4.4% including the crossings.

4.5 VG_CM replica with the bias current lost
--------------------------------------------

With IBIAS at zero the recovery bench read 195 uA drawn from VBR (not
counting the bridge) at tt, against 47 uA running, and 134 and 477 uA at
slow_cold and fast_hot. The core stopped, the saturated replica's
common-gate loop lost its bias, and its floating mirror gate let MN24 and
MN25 sink as hard as the replica diodes allowed, while VG_CM fell from
0.79 to 0.33 V. The triode replica of 4.7 takes its sinks from the bench
current itself, so with IBIAS at zero they stop with the rest, and the
channel then draws 0.002 uA at tt and 0.23 uA at fast_hot
(`signoff sim signoff/huab.toml recovery`, core extracted).

4.6 Bias loop margins
---------------------

The constant-gm core (MN7 and MN9 with MN8, MP3, MP4, MP5 and R3) and
the VG_CM replica loop had no stability run. A probe cannot be placed
inside the bias cell from a deck, because sign-off replaces a deck's own
copy of a listed cell with the netlisted one. xschem/gen/bias.py
therefore also types out bias_loops, the same cell with the core's gate
bus cut from the drains that set it (CORE_DRIVE and CORE_SENSE) and the
triode replica's gates cut from VG_CM (REPLICA_SENSE). The bias_loops
bench places it in the channel with a Tian probe in each cut. With the
probes at 0 V it is the bias cell. The figures below are from `signoff
sim` of the bias_loops bench, bias from its schematic and the core
extracted, with the triode replica of 4.7.

.. list-table::
   :header-rows: 1
   :widths: 28 18 14 18 14

   * - Corner
     - Core crossover (MHz)
     - Core margin (deg)
     - Replica crossover (MHz)
     - Replica margin (deg)
   * - tt
     - 4.64
     - 91.1
     - 1.21
     - 71.4
   * - slow_cold
     - 4.12
     - 91.9
     - 1.48
     - 73.8
   * - fast_hot
     - 5.25
     - 90.7
     - 0.93
     - 70.8
   * - ss, -20 C, 1.98 V
     - 4.12
     - 91.9
     - 1.49
     - 73.8
   * - ff, 85 C, 1.62 V
     - 5.24
     - 90.7
     - 0.93
     - 70.8
   * - sf, -20 C, 1.62 V
     - 4.06
     - 92.5
     - 2.12
     - 71.6
   * - fs, -20 C, 1.98 V
     - 5.33
     - 90.5
     - 0.95
     - 72.6
   * - ss, 85 C, 1.62 V
     - 4.10
     - 91.2
     - 1.04
     - 72.7

The core loop's DC gain is about 73 dB at tt. The replica loop first
read 65.6 to 68.6 degrees with a 0.8 pF C1, and C1 of 1.6 pF
(28 x 28 um) to VBR brings it above 70 degrees.

4.7 Loop crossover set by a saturated replica
---------------------------------------------

The balance loop's crossover is the preamplifier gain times loopgm's
transconductance times the bridge slope dVin/dVg, over the gate
capacitance. A run that split these at 2 Hz over ten corners and
crossings (mismatch off, +1%) found the bridge slope spread 3.2 to 1
(0.023 at sf, 85 C, 1.98 V, low RC to 0.074 at fs, -20 C, 1.62 V, res
high, cap low), against 1.25 to 1 for the preamplifier and 1.67 to 1 for
loopgm's gm over C. The slope follows the mean Rds of the pair nearly as
its square, and the mean Rds ran from 9.3 to 18.6 ohm, because the
saturated 0.5/0.15 replica that set VG_CM does not follow the triode
pair's threshold and mobility at minimum length.

VG_CM now comes from a triode replica of the balancing device. Eight
7/0.15 pfet_01v8 in series (the pair's model bin, well on VBR) carry a
5 uA sink, and a common-gate pfet_01v8_lvt pair (MP13 and MP15 against the
diode MP14) drives VG_CM until the stack drops what R5 drops at half the
current. The stack's Rds is then R5/2 at every corner and supply, the
pair's mean Rds stays near 11 ohm, and the spread of the crossover over
the same points fell from 70 to 197 Hz to 87 to 158 Hz once R5 was set at
195 um. R5's length centres the crossover, so that the worst sample at
the cold fs and ff crossings stays under 200 Hz. Every source, well and
C1 of the loop is on VBR, so VG_CM follows VBR ripple, and the replica
draws 7.5 uA from VBR where the saturated one drew 45 uA.

With mismatch the crossover at ff, -20 C, 1.98 V, low RC still spread with
a sigma of 9 %. A run printing the factors per sample showed the slope
carrying it (correlation 0.99 with the pair's mean Rds), and the mean Rds
following the gate common mode's offset from VG_CM (correlation 0.85,
6.5 mV sigma). Four times the area in the nanoamp outputs (MN19, MN21,
MP8 as strings of their units) and in loopgm's tail had come first and
did not lower the sigma (9.3 % over 30 samples). They stay, and R5 was
set with them in place. gatecm's gate-side mirrors (M8 to M10, M29) are
now two strings of two 2/10 units each, and the replica's sinks are
strings of 2/2 units. The sigma of the crossover fell to 5.5 %, and over
30 samples at the four cold fs and ff crossings it reads 98 to 177 Hz.

5. Testbenches and measurements
===============================

5.1 Fourier window leakage
--------------------------

The first THD figure at tt was -61.5 dBc, with harmonics 2 to 5 all near
0.17 mV. The Fourier routine integrated from the first time point inside
the window but divided by the full window, so the 0.9 V DC level leaked
into every harmonic. Steps are now clipped to the window with interpolated
edges, and THD reads -84.6 dBc. A test with a DC level on a grid that
misses the window edges now guards it.

5.2 Settling mean over a short window
-------------------------------------

The settling routine divided the integral over the mean window by the
window's nominal length, not the span its samples covered, which biased
the mean and the settling time (4.20 against 4.16 ms on a known
exponential). It now divides by the covered span.

5.3 Noise analysis without an AC source
---------------------------------------

ngspice aborted the .noise run with "Too many iterations without
convergence" when the named input source (VDD) had no AC value. The bridge
carrier source, which has one, is now named, and the input-referred figure
is still taken through the measured gain.

5.4 Single-point AC measures
----------------------------

`meas ac ... find ... at=22k` fails on a one-point sweep. The benches take
the value directly as a vector and print it, and figures from earlier AC
runs are named with their plot (ac1.gain_db).

5.5 xschem exit code 10
-----------------------

xschem wrote the netlist but exited with code 10 when a symbol's pin
directions differed from the schematic's ipin and opin. The build treats
that as an error, and every symbol now matches its schematic.

5.6 Output into a switched sampling capacitor
---------------------------------------------

Every bench loaded VOUT with a fixed 2 pF, while the converter's sampling
capacitor is switched and arrives each period reset. The sampled bench
tracks VOUT onto 2 pF eight times per carrier period, resetting the
capacitor to VSS before each 2.6 us track phase, which pulls VOUT to about
0.08 V. The Miller stage recovers within about 1.5 us. The gate is made of
low-threshold devices, because a gate of standard devices conducted too
weakly in mid-swing at 1.62 V and -20 C and lagged by 2.5 mV. The held
value is read at the end of the track phase, so the charge injection of
the bench's own gate, an error of the converter, is not counted. A
reading in the hold phase with a standard-device gate gave -53 dBc at
slow_cold. The THD of the held values depends on where the samples fall
on the carrier. The bench fixes one phase, and other phases moved
slow_cold between -72 and -78 dBc.

5.7 Supply term of the noise table
----------------------------------

The noise table's supply row took psr with mismatch off (-77.9 dB,
1.27 nV/rtHz at tt), while the row that holds psr is the worst of 30
samples. `make noise-table` now runs the psr bench's 30 samples at tt at
both imbalance signs, and the table takes the worst sample. Each sample's
corner, supply, temperature, imbalance and seed are checked against the
noise run.

5.8 Carrier gain from the simulator's own time steps
----------------------------------------------------

The recovery bench leaves the time step to ngspice, because a fixed 2 us
step tripled the run time of its carrier-free spans. The carrier then has about
ten uneven points a period, and the trapezoidal Fourier routine read the
gain 0.05 to 0.3 dB low and Vin 7.6% high at tt, while a 1 us run of the
same windows agreed with the function bench. The samples themselves were
accurate: a least-squares fit of a sine, a constant and a ramp to the same
points gave 46.231 and 46.206 dB against 46.229 and 46.205 dB from the
1 us run. The recovery figures now come from that fit.

5.9 Mismatch draws moved by wrapping devices
--------------------------------------------

The offset budget first split the preamplifier into pair and loads by
moving the devices that were to be off into subckts of their own, each
with MC_MM_SWITCH at 0. The pair's share of sample 8 then read +190 uV
against a share of -212 uV for the whole preamplifier, and the shares
left -334 uV unexplained. ngspice draws mismatch in the order of
expansion, and a device one level deeper draws later, so the wrapped
devices took other devices' draws. The budget now leaves the netlist's
structure alone and sets the kit's mismatch parameter of each model that
is off (for example sw_mm_sky130_fd_pr__res_high_po) to 0 inside the
cell, and the shares of every corner add to the residual within 1.2 uV.
A first copy of the deck with mismatch off also kept it on, because
sign-off writes the header's parameters a second time at the end of the
deck. Every MC_MM_SWITCH line of the copy is now replaced, and the copy
must equal a run with every cell switched off locally.

5.10 Carrier fits with too few time points
------------------------------------------

With the drain units of 10.1 and the loopgm trial of 3.9, the recovery
bench's run at slow_cold left only six time points in a two-period window after the overload, and
the sine fit refused it, so all five recovery rows went unmeasured there.
A pulse source of 10 us period on a resistor of its own now places time
points at least every 5 us from carrier_on, which keeps the carrier-free
first 50 ms at ngspice's own steps. In the clean-clone run the rows at
slow_cold read 0.0012 dB, 2.2 ms and 6.7 ms for the gain, balance and
bias restart.

5.11 THD window while the output still drifts
---------------------------------------------

THD from the first ten carrier periods after 0.3 ms read 2 to 7 dB lower
than from the thd bench's window (the last twenty periods up to 1.4 ms),
which looked like THD rising with time. A 6 ms run at fast_hot without
mismatch settles to -77.16 dBc in ten-period windows after about 5 ms
and -77.14 dBc over its last twenty periods, against -75.67 dBc from the
bench's window. The output's slow drift in the bench's window leaks into
the harmonics, so the bench reads high, and it is kept.

6. Core layout
==============

6.1 Fingers too far from a tap
------------------------------

Magic's full rules include the latch-up rule that keeps p-diffusion within
15 um of an n-tap. Input pair cells of 20 fingers of 62.5 um left finger
centres 23 um from a tap. The pair is now 8 cells of nine 69.5 um fingers
per device, each cell in its own tap ring, two cells to each common-centroid
position, and the balancing pair has an n-tap column at its centre. The
generator also warns on ten fingers at L 2 um, which the script treats as
an error, hence nine.

6.2 Via on a MIM top plate
--------------------------

Magic refuses via4 over the MIM contact ("Can't overlap those layers").
The top plates leave past each unit's edge on metal4 and join on metal4
bars in the gaps between rows.

6.3 Script errors returned success
----------------------------------

Magic's script loader returns 0 after a Tcl error, so a broken drawing
still passed `make layout`. The drawing runs inside `catch` and the script
exits 1 on any error or any generator message on stderr. A unit of 35 um
now stops the build with the generator's clamp message.

6.4 Gate capacitance to the substrate
-------------------------------------

The first drawing had 38 fF from GA to VSS, since the gate buses ran over
bare substrate and the metal5 hops fringed to it through the metal3 sheet.
An n-well on VBR under the buses and spines, and metal4 for the rows,
brought it to 8.4 fF. GA to GB was 15.5 fF from stacked buses and crossing
stubs. The nearer bus moved to metal3 over a metal2 VBR shield with holes,
which gave 3.2 fF. The first shield had been cut into floating pieces, and
is now one ladder.

6.5 Port on a separate piece
----------------------------

The BRA exit passes under the GA spine. Its metal3 part was first left
without vias to the bar, so the BRA label sat on a separate node and LVS
failed. Via2 cuts now join it.

6.6 Guard ring corners
----------------------

The VSS ring's sides stopped short of the corners and gave diff/tap
spacing errors. Each side now runs through the corners.

6.7 Load resistor model name
----------------------------

Magic extracts the 2.85 um strips as res_high_po_2p85, so the schematic
uses that device. Eight segments of 29.25 um keep the tt load at
27.2 kohm with their heads.

6.8 Probes inside the drawn core
--------------------------------

The gain bench probed v(xdut.xcore.xpre.tail), which the extracted core
does not have, since sign-off maps inner nets only where the drawn cell is
placed in the deck itself. The gain bench now places the blocks directly,
as the loop and stability benches do, and probes v(xcore.xpre.tail).

6.9 Fixture cells without a layout
----------------------------------

The first core_noise bench used the whole channel around the core.
Sign-off then judged the row on the schematics of the other blocks, which
have no layout, and failed it. The bench now holds the core alone with a
bench tail current, the gain stage's two input resistors, a VG_CM replica
diode and a gate servo fed through 1 Tohm, whose pole with the MIMs sits
near 8 mHz.

6.10 Planted layout fault that moved nothing
--------------------------------------------

The first planted slip ran GB on metal3 along the upper input row's tail
bar, about 100 fF. It moved the psr figure by only 1.3 to 1.9 dB, because
the tail and inputs carry part of the ripple and the 20.2 pF holding
capacitor divides the rest. Metal over the VSS ring or bare substrate gives
only 0.1 to 0.25 fF per um. The planted slip is now an n-well shield under
a GB riser whose taps are tied to GB instead of VBR, which adds 0.21 pF to
VSS and fails psr_balanced by 2.8 to 4.1 dB at +1%.

6.11 Operating point of the core_noise fixture
----------------------------------------------

The core_noise bench fed both preamplifier outputs through 137 kohm from
a 0.9 V summing node, where the channel's gain stage presents one input
resistor into a virtual ground on one side and 3.35 Mohm to VCM on the
other. It pushed about 2.5 uA into each output, so the core was tested at
a higher output common mode than in the channel. The fixture now holds
both gainfb input networks as res_high_po resistors, with an ideal copy
of each SP on its SN in place of the virtual short. Its lengths are
parameters at the top of the deck. The tail bias was a fixed 5 uA, while
the constant-gm core gives 3.9 uA at slow_cold and 6.6 uA at fast_hot. It
is now a PTAT voltage across a resistor the size of R3. The output common
mode and the pair current agree with the gain bench within 2.2% at the
three corners.

6.12 Pair well tie
------------------

Moving the pair's n-well to VDD (1.4) needs a VDD path into the input
rows. Each row has a metal2 well bar 8 um above its tail bar, which the
ring columns reach by metal1 stubs, and a metal4 riser at the left edge
carries it down to the tail's VDD bar. The row ends' dummy fingers moved
to the well bar too, so they are shorted devices on VDD.

6.13 Holding units on the drain
-------------------------------

When six of each gate's sixteen holding units moved to the drain of the
balancing device (CAD and CBD in balpair), the drawing still joined the
bottom plates of each half in one VBR sheet, and LVS failed. The two
arrays side by side are now one array in which the four groups are
interleaved about a common centre. Inside the dummy ring the rows are GA,
GB, GB and GA, each group is point-symmetric about the array centre, and
every unit has its own bottom plate. The plates of a row drop on metal3
tabs to a source bus and a drain bus on metal2 in the gap on one side of
the row, and its top plates join a metal4 bar over the same buses. The GA
rows face the ring and the two GB rows share the middle gap, so that no
bar passes over the other gate's buses. The gaps between a GA and a GB row
hold no bus but a metal4 shield on VBR. GA leaves on a spine left of the
ring and GB on one to the right.

Metal1 trunks under the array join the buses to the source Kelvin straps
and to two new drain Kelvin straps from BRA and BRB. These sit 3.9 um
outside the collectors' current centroids, because the feeds and the
source straps hold the metal4 nearer the axis, and they hop on metal5 over
the n-tap ties. The ring is one metal3 piece on each side of the axis,
tied only to that side's source strap, so that no metal joins the two
source straps. Rule capm.11 keeps a MIM 1.34 um from any metal3 but its
own plate, so a tab must stop 1.14 um short of the far row. The gaps are
3.2 um where one row's buses lie, 4.2 um where two rows share them and
2.4 um at a shield.

6.14 Gate capacitance to the substrate in the split array
---------------------------------------------------------

The first drawing of 6.13 had 22.7 fF from GA and 21.3 fF from GB to VSS,
against 8.4 fF before. Part came through the gaps between the separate
plates, which left the substrate open beside the bars and the plate edges.
The rest is how Magic extracts fringe. Every metal4 edge that no other
metal4 edge faces within the 8 um halo sends about 15 aF/um to the
substrate, whatever lies below. A 100 um line over a wide metal3 sheet
extracts 3.0 fF to the substrate, and the same line between two metal4
neighbours 0.04 fF. The buses now reach under the plate edges, metal2
floors fill the gaps between the plates of a row and under the shields,
the pair's n-well reaches under the array, and the ring's metal3 runs
under the spines and under their runs below the array, with metal4 VBR
guards beside them.

The gates' capacitances from the extracted netlist of
`signoff run signoff/huab_core.toml` are listed below, without the
holding units themselves (ten units of 1.269 pF to VBR and six to the
gate's own drain).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - To
     - GA (fF)
     - GB (fF)
   * - VBR
     - 785.3
     - 736.0
   * - Own drain (BRA, BRB)
     - 380.9
     - 376.0
   * - VSS
     - 8.5
     - 7.4
   * - Other gate
     - 3.2
     - 3.2
   * - Other drain
     - 2.2
     - 1.9

Most of the VBR and drain figures are the top plates' metal4 over their
own bottom plates, which Magic extracts beside the device. GA then holds
21.48 pF and GB 21.43 pF, 0.26% apart, and the drain takes 0.372 and
0.373 of each against 6/16 (0.375) on the schematic.

6.15 Supply rejection on the extracted core
-------------------------------------------

The supply rejection with mismatch off is listed below from
`signoff sim signoff/huab.toml psr --samples 0 --at imbalance=0.01,-0.01`,
on the schematic (--schematic) and with the core extracted from the
drawing of 6.13 and 6.14. All figures are in dB.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Imbalance
     - psr_db, schematic
     - psr_db, extracted
     - psr_vdd_db, extracted
     - psr_vbr_db, extracted
   * - tt
     - +1%
     - -97.5
     - -97.8
     - -92.5
     - -90.0
   * - tt
     - -1%
     - -97.4
     - -96.0
     - -93.1
     - -90.5
   * - slow_cold
     - +1%
     - -98.0
     - -103.4
     - -93.4
     - -92.0
   * - slow_cold
     - -1%
     - -98.5
     - -99.0
     - -98.4
     - -94.7
   * - fast_hot
     - +1%
     - -95.7
     - -92.3
     - -91.8
     - -87.3
   * - fast_hot
     - -1%
     - -94.9
     - -91.1
     - -92.0
     - -87.4

The extracted wiring moves the optimum drain share. Copies of the
extracted decks with capacitance moved from each gate's drain to VBR, the
gate's total held, gave their best psr_db at 0.3 to 0.6 pF moved at tt and
slow_cold, a quarter to a half of a 1.269 pF unit, and at more than 1.2 pF
at fast_hot, -1% (-95.4 dB at 1.2 pF). Six drain units remain the nearest
whole count at tt and slow_cold.

6.16 Source-strap resistance above its hand count
-------------------------------------------------

The first resistance extraction of the core (`make straps`, extracted
layout with resistance, 0.9 mA per branch) gave R_s of 0.483 ohm for MPA
and 0.482 ohm for MPB, against 0.13 ohm by hand count and a budget of
0.25 ohm. The table splits the MPA figure along the extracted network.

.. list-table::
   :header-rows: 1

   * - Part
     - R_s (ohm)
   * - Diffusion from channel edge to contacts
     - 0.022
   * - Diffusion contacts, metal1 stripes and via1
     - 0.433
   * - Source collector to the Kelvin strap
     - 0.027

The hand count held no diffusion contact resistance. The kit's extraction
rules give 585 ohm per p+ diffusion contact, so the 146 contacts of each of
the 15 source stripes add about 0.27 ohm per device. Magic's extresist
also places each finger's source terminal at the finger's centre, which
reads the metal1 stripes about 0.05 ohm higher than the distributed
current of the hand count. The device model may already hold part of the
contact resistance in its fitted source resistance, so the share of R_s
that the model lacks lies between the metal part (about 0.19 ohm) and the
extracted 0.48 ohm.

The 0.25 ohm budget was set when the triode term alone limited the
balanced rejection (10.1). With 0.3 and 0.48 ohm in series with each
device's source and the MIMs and well left on the Kelvin point, psr
without mismatch moved from -98.2, -99.4 and -94.6 dB at tt, slow_cold and
fast_hot to -95.0, -94.6 and -95.0 dB at 0.48 ohm (`signoff sim`,
schematic, outside CI). The drawing is kept and the budget no longer
binds, since R_s now costs at most 5 dB at about -95 dB.

6.17 Resistance extraction setup
--------------------------------

Magic ran the extraction even when its rc file was missing, taking the
technology from the .mag header, so `make straps` checks the rc file
first. extresist reads the .ext file of the window's cell, so the flat
copy is selected as the top cell before extraction. It also crashed on a
cell whose nets held no device terminal, so a wire is checked against its
sheet resistance only with a transistor on it. ngspice prints a
vector through echo with six digits, which is too coarse for microvolt
drops on a few millivolts, so the voltages are read with print and
numdgt set to 12.

7. Crossings
============

The kit names its skewed corners by NMOS first, so fs is slow NMOS and
fast PMOS (at 27 C and W/L 10/1, fs gives 108.7 uA against 129.9 uA at tt
for the NMOS, and 344 nA against 163 nA for the PMOS near threshold).

7.1 Gain stage pair out of saturation at fs
-------------------------------------------

The gainamp pair's drains sit at the Vgs of the L 14 NMOS mirror, so with
slow NMOS and fast PMOS the pair kept only 0.19 V of Vsd against 0.12 V of
Vdsat. Its gds rose from 1.9 to 7.4 uS and moved over the swing, and THD
was -57.7 dBc at fs, 85 C, 1.98 V. The mirror and the driver are now
nfet_01v8_lvt, which leaves 0.30 V of Vsd and gives -77 dBc there.

7.2 Output top at 85 C and 1.62 V
---------------------------------

VCM reached 0.97 V at fs, 85 C, and with the output offset of a mismatch
sample the swing ran into the self-cascode load's top. The worst sample
gave -53.7 dBc. Self-cascode fingers of 12 and 48 um and a shorter R4
(VCM 0.83 to 0.92 V) moved the worst sample to -58.2 dBc, where the
preamplifier then limits (7.3).

7.3 Preamplifier second harmonic from the one-sided load
--------------------------------------------------------

Only OUTN saw gainfb's input resistor into a virtual ground, so the
preamplifier outputs carried a common-mode swing at the carrier. At fs,
85 C, 1.62 V the pair had 0.23 V of Vsd and this gave -64.8 dBc of H2. A
probe copy with the same load mirrored onto OUTP gave -94.9 dBc. Doubling
gainfb's input resistors cost 48 degrees of gain loop margin and brought
the noise to 13.4 nV/rtHz, so it was not taken. The mirror network of 2.6
and the pair's n-well on VDD (1.4) now close this case, and the row
thd_mismatch_fs_hot_low_supply holds it (signoff/huab_crossings.toml).

7.4 Gate common-mode loop margin at sf, -20 C
---------------------------------------------

The 5 nA CMC diode drove about 13 pF of L 80 gates, which put its pole
near twice the crossover, and the margin was 63.4 degrees at sf, -20 C,
1.62 V. A CMC diode of four loopgm source units, with the gate side sum
copied twice into CMC, gives 75.1 degrees at the same crossover. Four
units with a single copy halved the crossover, and the boost turn-off
kick then held start-up at slow_cold to 9.0 ms.

7.5 VG_CM replica mismatch
--------------------------

A single 0.5/0.15 replica unit gave VG_CM a 20 mV sigma, which moved the
loop crossover 13 to 15% per sigma. One sample took 10.09 ms to start up
at slow_cold with a 1 ms ramp, and at ff, -20 C, 1.98 V the crossover
spread 145 to 257 Hz over 30 samples. Four units at four times the current
bring these to 7.98 ms and 153 to 218 Hz, at 54 uW more from VBR. The
crossover spread is still open (signoff/pending), since the replica is a
saturated device whose threshold runs 0.10 to 0.24 V off the triode pair. The saturated replica has since been replaced (4.7).

7.6 Sample numbers between netlists
-----------------------------------

Mismatch draws follow instance order, so adding a device to one cell
reshuffles the draws of every cell after it. A sample number in two
versions of the netlist is not the same die, so versions are compared by
their spread and worst case.

7.7 Output top at fs, 85 C, 1.62 V with resistors high
------------------------------------------------------

With the preamplifier fixed (1.4, 2.6), the worst of 30 samples at fs,
85 C, 1.62 V, resistors and capacitors high, was -63.5 dBc on the
extracted core. Those samples held VOUT at 0.94 to 0.97 V with a 0.45 V
peak, so the output reached 1.41 V, where gainamp's self-cascode load
leaves the linear range. VCM was 0.90 V there, 65 mV above the middle of
the output range. R4 in the VCM reference went from 52 to 40 um, which
puts VCM at 0.81 to 0.84 V over the three corners and that crossing, and
gave -68.3 dBc worst of 30. At 34 um the worst sample ran into the
bottom of the range instead (-64.2 dBc).

8. Real-number model
====================

8.1 Balancing pair law and supply feedthrough
---------------------------------------------

At 1% imbalance the two balancing devices sit near 0.28 V and 0.10 V of
overdrive, and the weak one is in moderate inversion. A square-law fit of
beta, Vth and k through nine large-signal points could not give both
sides' conductance and slope. Its k was set by differences of a few
tenths of a percent in Id/Vsd and came to -0.02 to 0.15, and the model put
the feedthrough at 1% at -94 dB where the psr bench with mismatch off
gives -78 dB.

A balanced-pair run at tt with the gates held splits the transistors'
-78 dB into three terms, per volt of ripple at the input, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Term
     - Share of input ripple
   * - Triode term, VBR ripple with Vsg held
     - 1.75e-4
   * - Ripple on Vsg
     - -3.6e-5
   * - Residual imbalance left by the loop's finite gain
     - -1.4e-5

The preamplifier's common-mode and supply conversion is below 1e-6. The
model now uses id = beta (Veff - k Vsd / 2) Vsd with
Veff = s ln(1 + exp((Vsg - Vth) / s)). The core bench balances the bridge
with an ideal servo and gives each side's Id, Vsd, gm and rds. k is taken
on the weak side from Id/Vsd - 1/rds, which is 4.5% of Id/Vsd there, so it
is well conditioned, and beta, Vth and s then give both sides' Id and the
weak side's gm exactly (s = 68 mV and k = 0.68 at tt). The gates bench
gives each gate's in-phase Vsg ripple, 5.3e-4 of the supply ripple on the
strong side and 7.4e-4 on the weak side, and the model carries that share
and its slope in Vsg. Its feedthrough is within 0.6 dB of the psr bench at
the three corners (row model_feedthrough).

8.2 Preamplifier compression measured through a clipped gain stage
------------------------------------------------------------------

The preamplifier's large-signal transfer was to give the model a tanh
input range. Measured with the gain stage as its load, the output at
30 mV input was 11% above the linear value instead of below it, because
gainamp was clipped and its summing node no longer held gainfb's input
resistor at a virtual ground. The compression inside the gain stage's
linear range (2.5 mV at the input) is below 0.1%, so the model's
preamplifier is linear and the output clips at the rails.

8.3 Model loop faster than the transistors
------------------------------------------

The model's crossover read 135 Hz against the loop bench's 113 Hz at tt.
Two parameters were each about 10% high. The gate capacitance had been
measured by driving gate A alone, and half of that drive is common mode,
which gatecm fights below about 3 kHz, so the gate read 21.2 pF at 1 kHz
against 23.3 pF above 10 kHz. The gates bench now measures loopgm's
current and the capacitance it charges with a differential injection at
100 Hz. The square-law fit also overstated the weak side's gm·rds by 16%
(8.1). The model's crossover is now within 2.3% of the loop bench at the
three corners (row model_crossover_match).

8.4 Model parameters from block runs
------------------------------------

The preamplifier's and the gain stage's gains were measured inside the
whole channel with the gates held, so the model's gain matched the
channel's by construction (0.0034 dB) whatever the blocks did. Each
parameter now comes from a run of its own block at the same corner, as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Bench
     - Blocks and load
     - Parameters
   * - core
     - Preamplifier and balancing pair, gainstage and 2 pF as load, gates
       on an ideal servo referred to VBR
     - Preamplifier gain and pole, pair law, common-mode and supply terms
   * - gain_stage
     - gainstage driven differentially at the core's output common mode,
       into 2 pF
     - Gain, pole, output range
   * - gates
     - loopgm and gatecm on the core's gates, inputs from an ideal servo
     - gm, gate capacitance, supply share, gatecm conductance
   * - loopgm
     - loopgm with its controls held
     - Current range, gate range, output conductance

Each stage's gain is taken at 22 kHz. The model command runs the channel's
gain and psr at plus and minus 1% on the top level, and the loop bench's
injection, and compares the model with them. A slip at the top level,
gainstage's bias lead joined to ipre, moves the channel's gain by 14.6 dB
and leaves every block run unchanged, and model_gain fails on it
(tests/faults/gain_stage_bias_on_preamp.patch).

One fault in the model's gate update was found on the way. gatecm's pull
on the gate mean was taken from the present step's VBR, which added dt G/C
(8e-4) of every VBR step to the gates, more than the supply share itself.
The pull now uses the last step's VBR.

8.5 Model feedthrough at the cancelled term
-------------------------------------------

With the drain MIMs of 10.1 the transistors' supply rejection at 1% with
mismatch off is -90 to -102 dB, what is left of a triode term of about
1.7e-4 of the ripple at the input after the gates' drain share has taken
out almost as much. A model within 3 dB of that has to hold each of the
two terms within a few per cent. The attempts are listed below, each
against the psr bench at the three corners (`signoff sim` of the model
bench).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Model
     - Netlist
     - Error, tt / slow_cold / fast_hot (dB)
   * - In-phase gate shares of the gates bench, as before
     - schematic
     - 8.3 at tt
   * - With the gain stage's own response to VDD (-124 dB at the input)
     - schematic
     - 8.0 at tt
   * - With the gates' quadrature ripple as a current from VDD into the
       gate capacitance, taken from the gates bench
     - schematic
     - 3.06 / 2.83 / 2.19
   * - The same with loopgm's trial units (3.9)
     - extracted
     - 4.28 / 5.41 / 1.88
   * - Gates bench with the preamplifier's output common-mode ripple on
       loopgm's inputs and the channel's wire loads, so that its gate
       shares equal the channel's within 0.1%, loopgm's trial units
     - extracted
     - 3.56 / 3.78 / 1.72
   * - k of each side, linear in the overdrive (0.65 and 0.87 at tt),
       loopgm's trial units, not kept
     - extracted
     - 3.03 / 4.37 / 0.92
   * - The gates bench of the fifth line, loopgm's own units
     - extracted
     - 4.04 / 7.74 / 1.68
   * - As built: the same, with gatecm's supply-rise reset (3.10)
     - extracted
     - 3.84 / 6.72 / 1.78
   * - As built with k linear in the overdrive, not kept
     - extracted
     - 3.30 / 7.67 / not run

The quadrature part had been left out because the gates bench took only
the in-phase share, and it is now the larger part of the residual (at
tt, +1%, 4.9e-6 in phase and 1.1e-5 in quadrature at the input, on the
schematic). The
gates bench without the channel's wire loads read the quadrature 16% low,
because the bias nets' loads carry part of VDD's ripple into loopgm and
gatecm. What is left is the pair law, fitted with one k from the weak
side, which sets the triode term to about 5%. The row model_feedthrough
is listed in signoff/pending with its best figure.

9. Datasheet curves
===================

9.1 Supply rejection below the carrier
--------------------------------------

The swept psr curve at tt showed the balanced channel worse than the plain
bridge from about 70 Hz to 1.1 kHz, with a peak of -47.4 dB near 280 Hz.
A probe run found about -18 dB of the VBR ripple on VG_CM, and gatecm
passed it to the gates' common mode (-19 dB) up to a few hundred hertz,
beyond which the MIMs hold Vgs. With the triode replica of 4.7 every
device of the VG_CM loop is referred to VBR, so VG_CM carries VBR ripple
as the pair's sources do. The row psr_below_carrier (benches/psr_sweep.sp)
takes the worst excess of the channel over the plain bridge from 20 Hz to
50 kHz, and reads -13.7, -12.8 and -15.1 dB at tt, slow_cold and fast_hot
at +1 % (`signoff sim`, core extracted).

10. Balancing pair
==================

10.1 Balanced rejection set by the triode term
----------------------------------------------

With mismatch off, psr read -75.7 to -77.9 dB at the three corners and
-71.8 dB at fs, -20 C, 1.98 V, resistors high, capacitors low. The split
of 8.1 puts most of it in the triode term: with Vsg held, Rds grows with
Vsd, so the incremental resistance of the weaker device exceeds its
static one by about Rds Vsd / (2 Vov), and a supply step unbalances the
bridge the loop had balanced. 50 fF from each gate to VSS nulled it at tt,
because the gate then moves less than VBR and the weak side, with its
larger dRds/dVsg, gains back what the triode term took, but that
capacitance would have been whatever the routes brought.

Six of each gate's sixteen MIM units now go to the device's drain instead
of VBR. The gate then follows part of the device's own Vsd ripple, which
for a square-law device in triode makes Id linear in Vsd when the gate
sits at the channel's midpoint. Each side is corrected by its own Vsd,
so the correction tracks Rds over the imbalance range and the corners,
and the ratio is one of MIM units. The scan below was made on the
schematic with mismatch off at the three corners and the 27 crossings,
both imbalance signs (`signoff sim`, outside CI).

.. list-table::
   :header-rows: 1

   * - Drain units of 16
     - psr, three corners (dB)
     - psr, worst of the crossings (dB)
   * - 0
     - -75.0 to -77.9
     - -71.8 (review)
   * - 5
     - not run alone
     - -83.5
   * - 6
     - -94.9 to -98.1
     - -89.6
   * - 7
     - -90.5 to -95.4
     - not run
   * - 8
     - -86.3 to -87.6
     - not run

The optimum lies below the half that the square law asks for, because the
device's own gate-drain capacitance (about 1.3 pF at W 1500 um) already
couples the drain. The loop's crossover is unchanged, since the total
gate capacitance is the same and BRA sits within Rds of VBR. The worst
mismatch sample improved as well, since its residual offset no longer
adds to a triode term. The worst of 30 samples went from -68.7 to
-74.1 dB at tt, and reads -72.7 dB at slow_cold (schematic).

