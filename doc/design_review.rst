=============
Design review
=============

The plan of the channel was reviewed before design by reviewers who saw
only the specification and the plan. Each finding below gives the failing
case, its severity, the fix taken, the test or run that covers it and its
state in this version. A second set of cases, found later by reading the
plan, follows in section 2, the review of the core layout plan in section
3 and that of the first channel in section 4. Figures in sections 1 and 2
are from the schematic with estimated wire loads, as first run. Section 5
gives the crossings, section 6 the review of the extracted channel's
gain path, section 7 that of its balance loop and section 8 that of
its supply rejection.

1. Findings on the plan
=======================

The table lists the eleven findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - pfet_01v8 input pairs cannot be biased at slow_cold (sources
       above VDD); with lvt devices a 1.0 V PTAT output common mode drives
       the pair into triode at fast_hot.
     - Fatal
     - pfet_01v8_lvt for the preamp, loopgm and gainamp inputs, I*RL
       0.55 V at 27 C, VCM a separate 0.9 V reference.
     - gain bench prints preamp tail and pair source-drain headroom.
     - Met. Least pair source-drain 0.27 V and tail 0.29 V over the
       corners and the five crossings of `make crossings` (preamp, gainamp
       and loopgm pairs). The preamp was at 0.16 V at ff, 85 C, 1.62 V
       before its loads were cut (design notes, 1.2).
   * - 2
     - Balance loop DC gain near 2 with a 100 Mohm gate node.
     - Fatal
     - Four-device L 20 um stacks on each gate branch, 11 to 13 Gohm per
       gate; transistor common-mode sense.
     - loop bench prints t0_db; psr bench prints the residual.
     - Met: t0_db 46.3 dB at tt and 42.8 dB or more at the crossings;
       residual under 55 uV without mismatch.
   * - 3
     - Offset budget used one device's sigma.
     - Major
     - Input devices of 10,000 um^2 each, budget at 3.14 sigma.
     - psr row, 30 samples at each corner and imbalance sign.
     - Met on the schematic: worst of the 180 CI samples -66.1 dB, worst
       of 600 (300 samples at slow_cold, both signs) -65.6 dB; residual
       sigma 185 uV. The preamp loads were enlarged to get there (design
       notes, 1.3).
   * - 4
     - loopgm output branches set a millivolt offset.
     - Major
     - 2.5 nA per side, folded 1:1 and never divided; separate start-up
       pull-down.
     - loop and psr benches print loopgm's differential input.
     - Met: loopgm offset sigma 0.70 mV at tt (block run, 30 samples);
       loopgm_input_mv sigma 0.68 mV in the psr samples.
   * - 5
     - Triode residual sized at the balanced point.
     - Major
     - Balancing pair W/L 10,000 at minimum length, sized at slow_cold
       and +-1%.
     - psr at slow_cold with mismatch off.
     - Met: -76.1 dB at slow_cold with mismatch off (target -76 dB),
       -75.1 dB at ff, 85 C, 1.62 V, resistors high.
   * - 6
     - Gain stage's own VDD path.
     - Major
     - lvt PMOS input, NMOS driver with cascoded PMOS load.
     - psr bench prints VDD-only and VBR-only figures.
     - Met: VDD alone -89 dB or better over the psr samples.
   * - 7
     - Crossover spread with a PTAT replica current.
     - Major
     - loopgm and gatecm from the constant-gm core, replica current
       (VBR - 0.2 V)/R_r.
     - loop bench at the three corners; crossings run once.
     - Met: 97 to 166 Hz at the corners, 104 to 155 Hz at the crossings.
   * - 8
     - Start-up budget left out bias and ramp.
     - Major
     - Budget with bias, ramp and pull-down; rows at 10 us and 1 ms ramps.
     - startup row.
     - Met: 5.1 ms at tt, at most 7.0 ms at the crossings, with the
       start-up boost of section 2, case 1.
   * - 9
     - Power bench counted the bridge.
     - Minor
     - Separate VDD and VBR sources, 0 V sense in the VDD lead, bridge
       printed apart.
     - power row.
     - Met: 0.277 mW at tt, bridge 3.2 mW apart.
   * - 10
     - No fallback for a failed AC operating point.
     - Major
     - Operating points converge by gmin stepping; a failed one voids the
       run.
     - sign-off notes any "Transient op".
     - Met: no run uses the transient fallback. No nodeset has been needed.
   * - 11
     - No bench could open the gain stage or the common-mode loop.
     - Major
     - gainstage is gainamp plus gainfb; the common-mode loop is loopgm
       plus gatecm, joined at CMC.
     - stability bench, Tian probes at both boundaries.
     - Met: least margin 67.6 degrees at the corners and 64.6 degrees at
       the crossings, over 0 and +-1% imbalance.

2. Cases from a second reading of the plan
==========================================

Five further cases were found by reading the plan. Each was run on the
shortest bench that shows it. Where a case held, the fix was made at its
cause and the case kept as a row of the project's own configuration
(signoff/huab.toml).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Start-up exceeds 10 ms at part imbalance, where the bridge's loop
       gain is lowest.
     - Major
     - The case held: 9.85 ms at slow_cold and +-0.5% with the first
       loop, 11.0 ms once the preamp loads were cut. loopgm's tail is
       raised fourfold at start-up, with matching gate sources, by a
       2.5 pF timer in gatecm that fades the boost out once the gate
       pull-down has released. The timer also locks the pull-down off.
     - Row startup_part_imbalance (0, +-0.3%, +-0.5%, both ramps).
     - Fixed: at most 5.2 ms at the corners (3.9 ms at part imbalance)
       and 7.0 ms at the crossings;
       30 mismatch samples at four corners, +-1%, both ramps, all within
       8.8 ms.
   * - 2
     - Crossover above 200 Hz at ss, -20 C, 1.98 V with low resistors
       and capacitors.
     - Major
     - None needed. The case did not hold: the loop bench reads 139 Hz
       there. The replica current and the constant-gm core cancel more
       than the case assumed.
     - `make crossings` (loop bench).
     - Wrong for this design; recorded here, no row added.
   * - 3
     - Gate common-mode loop checked only at 1%, where its sense gain is
       lowest.
     - Major
     - The case held for a single sense pair. gatecm senses each gate
       against VG_CM with its own pair and sums the currents, so the sense
       gain changes little between balanced gates and gates 0.3 V apart
       (block runs: margin 70 to 73 degrees balanced, 75 degrees 0.3 V
       apart). The channel's own spread at +-1% is at most 0.22 V. The
       stability bench takes the least margin over 0 and +-1%.
     - amplifier_stability row.
     - Fixed: common-mode margin 67.6 to 72.0 degrees at the corners,
       crossover 600 to 840 Hz.
   * - 4
     - Both start-up benches pass a channel whose bias never starts.
     - Major
     - The case held: with the core's start-up switch grounded, the core
       stays off at slow_cold and its output is flat, which the old
       criteria read as settled. Both benches now fail unless the final
       VOUT - VCM, v(INP) - v(INN), the preamp output common mode (the
       core current through the loads) and VCM lie in fixed windows; the
       function bench runs the 1 ms ramp.
     - startup and bias_startup rows; planted fault
       core_start_switch_grounded.
     - Fixed: the fault fails bias_startup (12 ms at slow_cold).
   * - 5
     - Output range leaves no room for untrimmed offset; THD is run
       without mismatch.
     - Major
     - gainamp's linear range was extended to 0.30 to 1.41 V at ff, 85 C,
       1.62 V (0.21 to 1.45 V at slow_cold, block runs); THD is also run
       over 30 mismatch samples.
     - Row thd_mismatch.
     - Fixed: worst -68.8 dBc at the corners (fast_hot); -62.1 dBc at
       ff, 85 C, 1.62 V (crossing, outside CI), where the margin is
       smallest.

3. Review of the core layout plan
=================================

The plan for the drawn core (preamplifier, balancing pair and gate
capacitors) was reviewed before drawing. The table lists its five findings.
Figures marked extracted come from the drawn core, extracted with
capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Magic's MIM generator clamps width and length to 30 um, so one
       95 x 95 um capacitor comes out near 1.8 pF and the crossover rises
       tenfold.
     - Fatal
     - Each gate capacitor is 16 units of 25 x 25 um (20.2 pF), held in
       balpair.sch as an instance array. The layout script exits 1 on any
       generator message.
     - LVS of huab_core; loop rows extracted.
     - Met. LVS merges each gate's 16 units. A 35 um unit stops
       `make layout` with the clamp message.
   * - 2
     - res_high_po is drawn at five widths only, and each segment adds a
       head resistance.
     - Major
     - Loads of eight 2.85 x 29.25 um segments in series (27.2 kohm at
       tt), exactly as drawn, named res_high_po_2p85 as extracted.
     - LVS; gain and psr rows extracted.
     - Met. Gain 46.13 dB at tt, extracted, as on the schematic.
   * - 3
     - A planted layout fault that changes a device size is caught by LVS
       and shows nothing of the design.
     - Minor
     - The planted fault gb_over_vss is a routing slip: an n-well shield
       under a GB riser tapped to GB instead of VBR, 0.21 pF to VSS.
       About 100 fF on GB to the tail and inputs (the first attempt)
       moved psr by less than 2 dB, so the row psr_balanced (psr at most
       -72 dB with mismatch off) was added for it.
     - [[fault]] gb_over_vss, fails psr_balanced.
     - Met. DRC and LVS pass on the patched copy; psr at +1% falls to
       -68.2 dB (tt), -69.2 dB (slow_cold) and -67.9 dB (fast_hot)
       against -77.9, -77.4 and -80.1 dB without it (extracted).
   * - 4
     - Source-strap resistance between a balancing device's sources and
       its MIM and well tap turns ripple current into Vgs ripple, about
       3.8e-5 input-referred per ohm at 1%.
     - Major
     - Kelvin straps from each source collector's current centroid to the
       MIM bottom plates and the n-well, carrying no bridge current.
     - Hand count of squares; one psr run with that resistance added.
     - Met. R_s is 0.13 ohm per device (source stripes 0.098, via1
       0.010, collector 0.023) against 0.25 ohm. With 0.13 ohm added to
       each source, psr at tt without mismatch went from -76.49 to
       -76.28 dB (schematic, outside CI).
   * - 5
     - One transistor per finger makes about 730 extracted devices and a
       long CI.
     - Major
     - Fingers of 69.5 um (input pair), 50 um (balancing pair) and 10 um
       (tail).
     - Extracted device count; CI time in the README.
     - Met. 250 extracted transistors. One extracted start-up run takes 4
       to 7 s against 3 s on the schematic.

4. Review of the first channel
==============================

The first channel was read as a designer reads it and run at crossings
kept apart from CI, with mismatch samples on other seeds. The table lists
its five findings. Note that the kit names a skewed corner by its NMOS
first, so fs is slow NMOS and fast PMOS, the reverse of the wording the
finding first used.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - huab_core held its estimated wire loads (ideal capacitors), which
       LVS refuses and a drawn core must not carry.
     - Major
     - The core's estimates moved to the level above (core_wires). The
       configuration chooses them, so they are simulated with the
       schematic core only.
     - LVS of huab_core.
     - Met: LVS matches.
   * - 2
     - Loop crossover 204.9 and 202.9 Hz at ff, -20 C, 1.98 V, RC low.
     - Major
     - Gate capacitors raised from 18.1 to 20.2 pF (design notes, 7.5
       for the replica that sets the rest of the spread).
     - Row loop_crossover_fast_cold (fast_hot at -20 C, 1.62 and
       1.98 V); crossings table.
     - Met: 180.9 Hz worst in the row, extracted core. At ff, -20 C,
       1.62 V with RC high (outside CI) 197.8 Hz, schematic. With 30
       mismatch samples at ff, -20 C, 1.98 V, RC low, 153 to 218 Hz:
       open in signoff/pending.
   * - 3
     - THD -57.7 dBc at fs, 85 C, 1.98 V, and -50.6 dBc worst of 30
       samples; -56.1 dBc worst sample at fs, -20 C, 1.62 V.
     - Major
     - Three attempts. First, a low-Vt mirror and driver in gainamp
       (design notes, 7.1). Second, wider self-cascode loads and VCM
       0.83 to 0.92 V (7.2). Third, probes of the preamplifier pair at
       fs, 85 C, 1.62 V: its n-well on VDD gave -62.8 dBc worst of 30
       but cut the tail headroom at slow_cold from 0.30 to 0.24 V; L 4
       units gave -73.0 dBc nominal but 44.93 dB of gain at slow_cold.
       Neither was taken into the core.
     - Row thd_mismatch_low_supply (fast_hot at 1.62 V, 30 samples);
       crossings table with 30 samples at each fs and sf corner.
     - Met at fs, 85 C, 1.98 V (-73.4 dBc worst of 30) and fs, -20 C,
       1.62 V (-79.9 dBc). Open at fs, 85 C, 1.62 V: -58.7 dBc worst of
       30, in signoff/pending.
   * - 4
     - Least amplifier margin 61.8 degrees at sf, -20 C, 1.62 V.
     - Minor
     - CMC diode of four loopgm source units with the gate side sum
       copied twice (design notes, 7.4).
     - amplifier_stability row; crossings table.
     - Met: 75.1 degrees at sf, -20 C, 1.98 V, the least of the 23
       corners (schematic).
   * - 5
     - README and balpair stated 20 pF for 18.1 pF drawn.
     - Minor
     - The capacitors are now 16 units of 25 x 25 um, 20.2 pF, and every
       document states that.
     - loop rows.
     - Met.

5. Crossings
============

Each block's benches were run once at the crossings of the supply,
temperature, process and passive ranges, outside CI, with `make
crossings` (sweeps/crossings.toml) on the schematic with estimated wire
loads. The gain, THD, noise and stability columns come from the run before
the four-unit VG_CM replica, and the crossover, start-up, power and bias
columns from the run after it. THD of 30 samples is at +1% imbalance;
psr and THD at -1% were run at the fs and sf corners as well (below). The
table gives the worst of both imbalance signs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - THD (dBc)
     - THD, 30 samples (dBc)
     - Noise (nV/rtHz)
     - Crossover (Hz)
     - Amplifier margin (deg)
     - Start-up (ms)
     - Power (mW)
     - Bias (us)
   * - ss, -20 C, 1.98 V, RC low
     - 45.41
     - -84.7
     - -82.4
     - 10.08
     - 122.2
     - 77.1
     - 7.80
     - 0.398
     - 580
   * - ss, -20 C, 1.98 V, RC high
     - 45.57
     - -84.1
     - -81.8
     - 11.16
     - 91.5
     - 79.1
     - 7.78
     - 0.337
     - 522
   * - ss, -20 C, 1.62 V, RC low
     - 45.26
     - -80.7
     - -77.6
     - 10.19
     - 106.9
     - 77.3
     - 8.05
     - 0.300
     - 644
   * - ss, 85 C, 1.62 V, RC high
     - 46.72
     - -75.5
     - -70.3
     - 12.48
     - 82.4
     - 80.9
     - 5.72
     - 0.279
     - 617
   * - ss, 85 C, 1.62 V, RC low
     - 46.58
     - -75.4
     - -69.9
     - 11.23
     - 105.5
     - 76.5
     - 7.80
     - 0.329
     - 788
   * - ff, 85 C, 1.62 V, RC low
     - 46.42
     - -71.2
     - -67.2
     - 11.56
     - 139.0
     - 77.7
     - 4.08
     - 0.332
     - 701
   * - ff, 85 C, 1.62 V, RC high
     - 46.51
     - -69.9
     - -65.5
     - 12.87
     - 118.0
     - 81.5
     - 5.58
     - 0.284
     - 590
   * - ff, 85 C, 1.98 V, RC high
     - 46.79
     - -82.1
     - -76.2
     - 12.70
     - 120.6
     - 81.4
     - 6.68
     - 0.367
     - 535
   * - ff, -20 C, 1.98 V, RC low
     - 45.34
     - -85.1
     - -82.7
     - 10.41
     - 180.9
     - 78.0
     - 4.85
     - 0.403
     - 565
   * - ff, -20 C, 1.98 V, RC high
     - 45.46
     - -84.4
     - -81.5
     - 11.55
     - 169.4
     - 79.8
     - 6.54
     - 0.347
     - 480
   * - tt, 27 C, 1.8 V, RC low
     - 46.04
     - -84.3
     - -82.2
     - 10.70
     - 133.8
     - 78.5
     - 4.55
     - 0.363
     - 713
   * - tt, 27 C, 1.8 V, RC high
     - 46.19
     - -83.8
     - -81.7
     - 11.86
     - 109.3
     - 80.3
     - 6.50
     - 0.309
     - 538
   * - fs, -20 C, 1.62 V
     - 45.25
     - -83.1
     - -79.9
     - 10.35
     - 146.0
     - 81.5
     - 4.15
     - 0.309
     - 631
   * - fs, 85 C, 1.98 V
     - 46.62
     - -77.0
     - -73.4
     - 11.32
     - 122.2
     - 82.4
     - 5.09
     - 0.437
     - 742
   * - fs, 85 C, 1.62 V
     - 46.13
     - -64.0
     - -58.7 (missed)
     - 11.59
     - 114.8
     - 82.5
     - 5.14
     - 0.336
     - 740
   * - fs, -20 C, 1.98 V
     - 45.33
     - -82.7
     - -80.0
     - 10.28
     - 138.3
     - 81.3
     - 5.02
     - 0.407
     - 697
   * - sf, -20 C, 1.62 V
     - 45.38
     - -80.8
     - -78.1
     - 11.47
     - 100.3
     - 75.3
     - 5.81
     - 0.252
     - 639
   * - sf, 85 C, 1.98 V
     - 46.83
     - -83.5
     - -76.9
     - 12.55
     - 103.3
     - 77.8
     - 6.74
     - 0.357
     - 541
   * - sf, 85 C, 1.62 V
     - 46.71
     - -78.6
     - -74.3
     - 12.63
     - 93.0
     - 77.9
     - 5.19
     - 0.275
     - 624
   * - sf, -20 C, 1.98 V
     - 45.57
     - -83.8
     - -81.7
     - 11.30
     - 111.8
     - 75.1
     - 7.30
     - 0.332
     - 536

The fs and sf corners carry resistors and capacitors against the
transistors (fs with res low and cap high, sf with res high and cap low). At
ff, -20 C, 1.62 V the crossover reads 191.4 Hz with RC low and 197.8 Hz
with RC high. Loop phase margin was 86.7 degrees or more everywhere, and
the function bench's gain agreed with the gain bench within 0.01 dB.

With 30 mismatch samples and both imbalance signs at the eight fs and sf
corners (schematic, before the four-unit replica), psr was -65.7 dB at
worst (fs, -20 C, 1.62 V, -1%) and -67.3 dB or better elsewhere. THD at
-1% was -73 dBc or better at every fs and sf corner but fs, 85 C, 1.62 V,
where it was -58.8 dBc (4 of 30 samples outside -60 dBc). Start-up with
30 samples at ss, -20 C, 1.98 V, both signs and the 1 ms ramp, was
9.46 ms at worst. The commands are `signoff sim sweeps/crossings.toml psr
--corner CORNERS --samples 30 --at imbalance=-0.01,0.01 --schematic` and
the same with thd.

6. Review of the extracted channel: gain path
=============================================

The channel with its drawn core, model, noise budget and datasheet was
reviewed once more, run at crossings and on a mismatch seed that CI does
not use, with the core extracted. The findings on the gain path are
listed below with their fixes. The figures are from the extracted core
with the other blocks from their schematics, in the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - THD at the hot, low-supply end. fs, 85 C, 1.62 V, res and cap
       high: -61.1 dBc without mismatch, -54.2 dBc worst of 30 samples;
       the one-sided load of gainfb and 0.21 V of preamplifier Vsd.
     - Major
     - Mirror input network with gainreplica, so both preamplifier
       outputs are loaded alike (design notes, 2.6); the pair's n-well
       on VDD (1.4); VCM lowered to 0.81 to 0.84 V (7.7).
     - Row thd_mismatch_fs_hot_low_supply in signoff/huab_crossings.toml;
       THD with 30 samples at every fs and sf crossing (`make
       crossings`, table below).
     - Met: -68.3 dBc worst of 30 at that crossing (`signoff run
       signoff/huab_crossings.toml` in `make test`). thd_mismatch -68.4 dBc
       worst at the three corners, now at the bottom of the output range
       at fast_hot. The psr row's worst sample moved from -68.2 to
       -66.6 dB with these changes.
   * - 2
     - model_gain could not fail. The preamplifier's and the gain
       stage's gains were measured inside the whole channel with the
       gates held, so their product was the channel's gain.
     - Major
     - Each parameter from a run of its own block at the same corner
       (design notes, 8.4).
     - Planted fault gain_stage_bias_on_preamp (gainstage's bias lead on
       ipre at the top level) fails model_gain.
     - Met: 0.0005 dB at the three corners; 14.6 dB with the fault at
       tt, every block run unchanged.
   * - 3
     - Model feedthrough -94 dB against -78 dB on transistors, triode
       factor -0.02 to 0.15, model crossover 135 Hz against 113 Hz.
     - Major
     - Pair law with a smoothed threshold, k from the weak side's
       Id/Vsd - 1/rds, gate ripple share from a block run, gate
       capacitance under a differential drive (design notes, 8.1, 8.3).
     - Rows model_feedthrough (within 3 dB) and model_crossover_match
       (within 10%).
     - Met: 0.59 dB and 2.2% worst at the three corners (`signoff run
       signoff/huab.toml` in `make test`).
   * - 4
     - VOUT loaded only by a fixed 2 pF, while the converter's sampling
       capacitor is switched and arrives reset.
     - Minor
     - Sampled bench: 2 pF reset to VSS before each track phase, eight
       samples per carrier period (design notes, 5.6).
     - Rows sampled_gain and sampled_thd.
     - Met: 45.3 to 46.9 dB, -72.8 dBc worst, settling error 0.29 mV or
       less at track end.
   * - 5
     - core_noise fixture at another operating point (2.5 uA into each
       output from a 0.9 V summing node).
     - Minor
     - Both gainfb input networks as kit resistors with ideal virtual
       shorts, a PTAT tail bias (design notes, 6.11).
     - core_noise and gain benches print preamp_cm_v and
       preamp_pair_ua.
     - Met: within 2.2% at the three corners.
   * - 6
     - Noise table's supply term from psr with mismatch off.
     - Minor
     - Worst of the psr row's 30 samples at tt (design notes, 5.7).
     - The noise table is written again in CI and compared.
     - Met: -67.77 dB, 4.09 nV/rtHz; total 12.60 nV/rtHz at tt.

THD with 30 mismatch samples at +1% imbalance at every fs and sf crossing
is listed below, from the second command of `make crossings` (extracted
core, other blocks from their schematics).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Crossing
     - Supply, temperature
     - RC
     - Worst of 30 (dBc)
   * - fs_cold_low_supply
     - 1.62 V, -20 C
     - res low, cap high
     - -81.0
   * - fs_cold_high_supply
     - 1.98 V, -20 C
     - res low, cap high
     - -78.9
   * - fs_hot_low_supply
     - 1.62 V, 85 C
     - res low, cap high
     - -70.3
   * - fs_hot_low_supply_high_rc
     - 1.62 V, 85 C
     - res and cap high
     - -68.3
   * - fs_hot_high_supply
     - 1.98 V, 85 C
     - res low, cap high
     - -67.5
   * - sf_cold_low_supply
     - 1.62 V, -20 C
     - res high, cap low
     - -79.3
   * - sf_cold_high_supply
     - 1.98 V, -20 C
     - res high, cap low
     - -81.1
   * - sf_hot_low_supply
     - 1.62 V, 85 C
     - res high, cap low
     - -68.3
   * - sf_hot_high_supply
     - 1.98 V, 85 C
     - res high, cap low
     - -65.7

The hot crossings are the least, since there a sample's output offset
takes the swing to the top (1.62 V) or bottom (1.98 V) of gainamp's
output range.

The crossover spread over the crossings, start-up at the slow end with
mismatch, rejection below the carrier and the bias block's own loops are
taken up in section 7. The balanced rejection's dependence on gate
parasitics and the MIM arrays' common centroid are not taken up in
this version.

7. Review of the extracted channel: balance loop
================================================

The balance loop was taken up with the findings of sections 5 and 6 on
its crossover, start-up and rejection below the carrier, the bias
block's own loops and the channel's recovery from what the rest of the
chip does to it. The figures are from the extracted core with the other
blocks from their schematics, in the runs named. Rows in
signoff/huab.toml and signoff/huab_crossings.toml run in `make test`.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Crossover over 200 Hz inside the range. fs, -20 C, 1.62 V, res
       high, cap low: 198.6 Hz without mismatch, 164 to 258 Hz over 30
       samples; 61 to 258 Hz over the range with mismatch. The saturated
       VG_CM replica does not follow the triode pair, so the bridge slope
       spread 3.2 to 1.
     - Major
     - VG_CM from a triode replica of the balancing device held at an
       Rds of R5/2; larger gatecm mirrors, replica sinks and loopgm tail
       against mismatch; R5 sets the centre (design notes, 4.7).
     - Rows loop_crossover_mismatch_cold and
       loop_phase_margin_mismatch_cold (30 samples at the four cold fs
       and ff crossings, +1 %); the crossover with 30 samples at
       every crossing (`make crossings`, table below).
     - Met: 97.7 to 177.3 Hz at the four cold crossings, least phase
       margin 87.3 degrees. Over the 27 crossings 78.7 to 177.3 Hz
       (2.25 to 1) with 30 samples at +1 %, sigma 4.2 to 9.1 Hz.
   * - 2
     - Start-up at the slow end. sf, 85 C, 1.98 V, low RC, 1 ms ramp:
       9.65 ms without mismatch, 10.94 ms worst of 10 samples. Found
       here: ss, -20 C, 1.62 V, res low, cap high, -0.3 %: 10.65 ms worst
       of 10 samples once the crossover spread was closed, because near
       balance the loop runs at 0.6 of its 1 % crossover.
     - Major
     - The crossover spread of item 1, and a sevenfold start-up boost
       (design notes, 3.8).
     - Rows startup_mismatch_sf_hot and startup_mismatch_ss_cold (10
       samples, 1 ms ramp, each at the slower sign of a run of both).
     - Met: 2.7 to 6.2 ms at the sf crossing and 2.5 to 8.3 ms at the
       ss crossing over both signs (`signoff sim
       signoff/huab_crossings.toml startup`).
       Without mismatch over the 27 crossings at ±0.3 % and a 1 ms
       ramp, 2.2 to 6.2 ms.
   * - 3
     - Rejection below the carrier worse than the plain bridge from
       about 70 Hz to 1.1 kHz (-47 dB near 280 Hz at tt), since VG_CM
       carried part of the VBR ripple.
     - Major
     - The triode replica's loop is referred to VBR in every device and
       in its capacitor, so VG_CM follows VBR (design notes, 9.1).
     - Row psr_below_carrier (benches/psr_sweep.sp, 20 Hz to 50 kHz,
       ±1 %, mismatch off).
     - Met: the channel is at least 12.8 dB better than the plain
       bridge at every frequency at the three corners, and 11.1 dB over
       the 27 crossings.
   * - 4
     - The constant-gm core and the VG_CM replica loop had no stability
       run.
     - Minor
     - bias_loops, the bias cell typed out with each loop cut at ports,
       and a bench with a Tian probe in each cut (design notes, 4.6).
     - Row bias_loop_stability (at least 60 degrees).
     - Met: 70.8 degrees or more at the three corners, 67.4 or more over
       the 27 crossings (fs, -20 C, res high, cap low).
   * - 5
     - Start-up runs at 85 C taking hundreds of seconds (2,000 to 8,000
       time points in the first 0.3 ms of the ramp).
     - Minor
     - No bias loop hunts there. The inner nodes of loopgm's series
       stacks float while the supply is low. The startup bench gives
       every node 1e14 ohm (design notes, 3.7).
     - Run time of the start-up rows with samples.
     - Met: 24 to 67 s a run at sf, 85 C, 1.98 V, low RC, where runs took
       86 to 476 s; settling times unchanged within 0.04 ms but one
       sample.
   * - 6
     - Nothing tested a carrier overload, a step of VBR or a loss of
       the bias current.
     - Major
     - Recovery bench (benches/recovery.sp): 5 ms of 20 mV peak carrier,
       a 5 % step of VBR up and down, IBIAS at zero for 5 ms.
     - Rows overload_gain, overload_gain_recovery, overload_balance,
       vbr_step_settle, bias_restart_settle at the three corners, -1 %.
     - Met: gain within 0.001 dB after the overload, residual back in
       2.4 ms or less, VOUT never leaves its 5 mV band at the VBR step,
       settled 6.8 ms or less after IBIAS returns (`make test`).
   * - 7
     - With IBIAS at zero the saturated replica's loop lost its bias and
       the channel drew 195 to 477 uA from VBR (found by the recovery
       bench).
     - Minor
     - The triode replica's sinks come from the bench current and stop
       with it (design notes, 4.5).
     - recovery prints the supply current with IBIAS at zero.
     - Met: 0.002 uA at tt, 0.23 uA at fast_hot.
   * - 8
     - loopgm's pair had only 0.18 to 0.26 V of Vsd at fs, 55 to 85 C,
       1.62 V.
     - Minor
     - None needed. The pair works in weak inversion, where 4 UT (0.09 V
       at -20 C, 0.12 V at 85 C) saturates it.
     - The gain bench prints loopgm_pair_sd_v.
     - Checked: 0.18 V least over the 27 crossings (fs, -20 C, 1.62 V).
   * - 9
     - After 100 us at 0 V, start-up took 18.15 ms at slow_cold, since C1
       kept 0.59 V.
     - Major
     - A supply-rise reset empties C1 (design notes, 3.10).
     - Row startup_after_outage.
     - Met: 5.11 to 6.87 ms.

The crossover at +1 % with 30 mismatch samples at every crossing is
listed below, from the third command of `make crossings` (extracted core,
other blocks from their schematics). The worst is at the cold corners with
fast PMOS and low capacitance, and the least at the slow, cold corner with
resistors low and capacitors high.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 12 14

   * - Crossing
     - Without mismatch (Hz)
     - 30 samples (Hz)
     - Sigma (Hz)
     - Least margin (deg)
   * - tt_low_rc
     - 136
     - 120 to 152
     - 7.3
     - 88.2
   * - tt_high_rc
     - 107
     - 94 to 118
     - 5.5
     - 88.2
   * - ss_cold_high_supply_low_rc
     - 150
     - 129 to 169
     - 8.9
     - 87.8
   * - ss_cold_high_supply
     - 116
     - 100 to 130
     - 6.6
     - 87.9
   * - ss_cold_low_rc
     - 112
     - 97 to 128
     - 7.0
     - 88.6
   * - ss_cold_low_supply_res_low
     - 91
     - 79 to 104
     - 5.7
     - 88.9
   * - ss_hot_low_supply
     - 88
     - 79 to 97
     - 4.2
     - 88.5
   * - ss_hot_low_supply_low_rc
     - 111
     - 99 to 123
     - 5.6
     - 88.6
   * - ss_hot_high_supply
     - 116
     - 103 to 127
     - 5.3
     - 87.9
   * - ff_hot_low_supply
     - 115
     - 103 to 128
     - 5.7
     - 88.6
   * - ff_hot_low_supply_high_rc
     - 91
     - 82 to 100
     - 4.2
     - 88.5
   * - ff_hot_high_rc
     - 119
     - 106 to 130
     - 5.4
     - 87.9
   * - ff_cold_high_supply_low_rc
     - 158
     - 137 to 177
     - 9.1
     - 87.8
   * - ff_cold_high_supply
     - 120
     - 104 to 133
     - 6.7
     - 87.9
   * - ff_cold_low_supply_low_rc
     - 120
     - 104 to 136
     - 7.3
     - 88.5
   * - fs_cold_low_supply
     - 97
     - 84 to 111
     - 6.1
     - 88.9
   * - fs_cold_high_supply
     - 128
     - 110 to 145
     - 7.7
     - 88.3
   * - fs_cold_low_supply_res_high
     - 114
     - 98 to 128
     - 6.8
     - 88.2
   * - fs_cold_high_supply_res_high
     - 151
     - 129 to 168
     - 8.8
     - 87.4
   * - fs_hot_low_supply
     - 94
     - 84 to 105
     - 4.8
     - 88.9
   * - fs_hot_low_supply_high_rc
     - 93
     - 83 to 102
     - 4.4
     - 88.5
   * - fs_hot_high_supply
     - 122
     - 110 to 136
     - 6.0
     - 88.4
   * - sf_cold_low_supply
     - 104
     - 89 to 116
     - 6.1
     - 88.2
   * - sf_cold_high_supply
     - 140
     - 120 to 155
     - 7.8
     - 87.3
   * - sf_hot_low_supply
     - 106
     - 95 to 116
     - 4.9
     - 88.1
   * - sf_hot_high_supply
     - 139
     - 124 to 152
     - 6.2
     - 87.4
   * - sf_hot_high_supply_low_rc
     - 143
     - 128 to 158
     - 6.7
     - 87.9

8. Review of the extracted channel: supply rejection
====================================================

The supply rejection was taken up with the findings of section 5 on the
balanced figure, the gates' routes and the core's capacitors, and with
finding 5 of section 6 on the offset budget. Figures are from the
extracted core with the other blocks from their schematics, from
`make test` on a clean clone unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - psr with mismatch off -77.9 dB at tt and -71.8 dB at fs, -20 C,
       1.98 V, res high, cap low, set by a term that 50 fF from each gate
       to VSS nulled, while the gates' routes had no estimate.
     - Major
     - The term is the pair's triode dependence of Rds on Vsd (1.75e-4
       of the ripple at the input at tt). Six of each gate's sixteen MIM
       units go to the device's drain, so the gate follows part of its
       own Vsd ripple (design notes, 10.1). GA and GB routes of 350 um
       over a metal2 VBR shield are estimated in top_wires (100 fF to
       VBR and 2 fF to VSS each).
     - Row psr_balanced at most -84 dB; rows psr_gate_load and
       psr_gates_load (50 fF more on GA, and on both, 30 samples at
       slow_cold, ±1 %); psr without mismatch at every crossing
       (`make crossings`, table below).
     - Met: -90.3 to -101.0 dB at the three corners, -86.9 dB worst over
       the 27 crossings; -72.3 and -70.6 dB with the added 50 fF.
   * - 2
     - The two MIM arrays sat side by side, so a gradient in the MIM
       split the two integrators and the gate-ripple term.
     - Minor
     - One array of 32 units inside the dummy ring, rows GA, GB, GB, GA,
       each of the four groups point-symmetric about the centre; drain
       Kelvin straps from BRA and BRB (design notes, 6.13 and 6.14).
     - signoff/huab_core.toml (DRC, LVS, extraction); fault
       gb_over_vss.
     - Met: DRC clean, LVS match. Extracted, GA holds 21.48 pF and GB
       21.43 pF (0.26 % apart) with drain shares 0.372 and 0.373, and
       8.5 and 7.4 fF to VSS. The planted fault still fails
       psr_balanced (-65.8 dB at tt, +1 %, on a patched copy).
   * - 3
     - INP and INN carry 0.86 to 0.9 pF against a budget of 0.3 pF.
     - Minor
     - None. The extracted 0.915 pF of INP is 381 fF to its own drain
       (OUTN), 381 fF to the tail, 94 fF to VDD, 17 fF to VSS and 17 fF
       to INN, nearly all inside the input devices' 72 fingers of
       69.5 um. INP and INN agree within 0.3 %. Even with the drain part
       Miller-multiplied by the preamplifier's gain (about 3.8 pF in
       all), the bridge's 500 ohm puts the pole near 80 MHz, so the
       budget was set tighter than anything it protects, and the
       drawing stands. OUTP and OUTN carry 0.88 pF against 0.2 pF for
       the same reason, and the preamplifier's measured pole (6.3 MHz
       at tt) already holds it.
     - Extracted netlist of `signoff run signoff/huab_core.toml`.
     - Budget withdrawn; figures as stated.
   * - 4
     - The source straps' resistance was counted by hand (0.13 ohm).
     - Minor
     - `make straps` extracts the core with resistance and solves the
       strap network at 0.9 mA per branch (design notes, 6.16).
     - `make straps`, outside CI.
     - R_s is 0.483 and 0.482 ohm, against a 0.25 ohm budget, mostly the
       diffusion contacts. With 0.48 ohm in series with each source the
       schematic's psr without mismatch moves from -98.2, -99.4 and
       -94.6 dB to -95.0, -94.6 and -95.0 dB, so the budget no longer
       binds. The drain collectors read 0.44 ohm to their middle and
       1.40 ohm to the BRA and BRB ports.
   * - 5
     - psr_stretch read -68.2 dB and the offset budget was judged on one
       worst sample.
     - Minor
     - `make offset-budget` gives the share of each source in the worst
       sample at each corner with mismatch on in one source at a time,
       and the datasheet (section 6.1) the kit's Pelgrom coefficients and
       the areas that -72 dB at 3.14 sigma would take. A loopgm with
       four times the area lowered the residual's sigma by 4 % and was
       not kept (design notes, 3.9).
     - Stretch rows psr_stretch and psr_residual_sigma (the residual's
       sigma at each corner, at most 112 uV).
     - psr_stretch met: -73.4 dB worst of 30 samples at slow_cold.
       Residual sigma 130 to 132 uV, above the 112 uV that the stretch
       row needs at 3.14 sigma. The preamplifier pair alone would need
       5.3 times its area.
   * - 6
     - The model's supply feedthrough no longer follows the transistors
       once the triode term is cancelled.
     - Minor
     - The gates' quadrature ripple as a current into the gate
       capacitance, the gain stage's supply path, and a gates bench with
       the channel's loads (design notes, 8.5).
     - Row model_feedthrough (at most 3 dB).
     - Not met: 3.84, 6.72 and 1.78 dB at tt, slow_cold and fast_hot,
       listed in signoff/pending after six attempts.
   * - 7
     - Found here: THD over the first ten carrier periods after 0.3 ms
       reads 2 to 7 dB lower than the thd bench's window (the last twenty
       periods up to 1.4 ms) on the same runs, so the output is still
       moving in that window.
     - Minor
     - None needed. A 6 ms run of the thd bench at fast_hot without
       mismatch settles to -77.16 dBc in ten-period windows after about
       5 ms and reads -77.14 dBc over its last twenty periods, while the
       bench's own window gives -75.67 dBc. The slow drift leaks into
       the harmonics, so the bench's figure is the pessimistic one.
     - The 6 ms run, outside CI, at one corner without mismatch.
     - Checked at fast_hot only.

psr with mismatch off at every crossing, from `make crossings` (first
command, extracted core), is listed below with the worst of 30 samples at
both imbalance signs and the residual's sigma at the fs and sf crossings
(second command). The worst sample over those crossings is -72.8 dB (fs,
-20 C, 1.62 V, +1 %), and with 50 fF more on GA, or on both gates, the
worst are -70.8 and -69.7 dB (sf, -20 C, 1.62 V).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Crossing
     - Without mismatch (dB)
     - 30 samples, worst (dB)
     - Residual sigma (uV)
   * - ss_cold_high_supply_low_rc
     - -92.4
     - not run
     - not run
   * - ss_cold_high_supply
     - -99.3
     - not run
     - not run
   * - ss_cold_low_rc
     - -89.3
     - not run
     - not run
   * - ss_hot_low_supply
     - -101.6
     - not run
     - not run
   * - ss_hot_low_supply_low_rc
     - -92.3
     - not run
     - not run
   * - ff_hot_low_supply
     - -89.2
     - not run
     - not run
   * - ff_hot_low_supply_high_rc
     - -93.1
     - not run
     - not run
   * - ff_hot_high_rc
     - -95.7
     - not run
     - not run
   * - ff_cold_high_supply_low_rc
     - -87.8
     - not run
     - not run
   * - ff_cold_high_supply
     - -92.4
     - not run
     - not run
   * - tt_low_rc
     - -91.2
     - not run
     - not run
   * - tt_high_rc
     - -99.8
     - not run
     - not run
   * - fs_cold_low_supply
     - -90.5
     - -72.8
     - 131
   * - fs_hot_high_supply
     - -93.8
     - -75.2
     - 132
   * - fs_hot_low_supply
     - -91.0
     - -73.2
     - 132
   * - fs_hot_low_supply_high_rc
     - -97.1
     - -73.6
     - 131
   * - fs_cold_high_supply
     - -92.2
     - -74.8
     - 131
   * - sf_cold_low_supply
     - -91.0
     - -73.0
     - 131
   * - sf_hot_high_supply
     - -98.9
     - -75.8
     - 132
   * - sf_hot_low_supply
     - -96.7
     - -73.6
     - 132
   * - sf_cold_high_supply
     - -97.3
     - -75.1
     - 130
   * - fs_cold_low_supply_res_high
     - -93.5
     - -73.1
     - 130
   * - fs_cold_high_supply_res_high
     - -95.5
     - -75.2
     - 130
   * - ff_cold_low_supply_low_rc
     - -86.9
     - not run
     - not run
   * - sf_hot_high_supply_low_rc
     - -93.5
     - -75.2
     - 133
   * - ss_hot_high_supply
     - -99.2
     - not run
     - not run
   * - ss_cold_low_supply_res_low
     - -90.8
     - not run
     - not run

9. Not yet run
==============

The crossings of section 5 were run on the schematic, before the changes
of sections 6 to 8. Since then THD with 30 samples at the fs and sf
crossings, the loop with 30 samples, start-up at ±0.3 %, gain,
stability, bias loops and the swept rejection at all 27 crossings were
run with the core of section 7, and psr (without mismatch at every
crossing, with 30 samples at the fs and sf crossings) with the core of
section 8. The loop, start-up, THD and swept-rejection tables at the
crossings were not run again with the drain units and the new array;
the rows at the three corners and in signoff/huab_crossings.toml were.
Noise, power, function and bias start-up at the crossings have not been
run since section 5. The thd bench's window was checked against a 6 ms
run at fast_hot without mismatch only (section 8, item 7).
