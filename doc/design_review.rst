=============
Design review
=============

The plan of the channel was reviewed before design by reviewers who saw
only the specification and the plan. Each finding below gives the failing
case, its severity, the fix taken, the test or run that covers it and its
state in this version. A second set of cases, found later by reading the
plan, follows in section 2. All figures are from the schematic, with
estimated wire loads. No layout has been drawn, so no figure here comes
from an extracted netlist.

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

3. Not yet run
==============

No extracted layout has been simulated, since none is drawn. The
behavioural model, its comparison with the transistors and the noise
budget are not built. At the crossings, psr was run without mismatch and
THD with 30 samples; start-up was run with 30 samples at tt, slow_cold,
fast_hot and ss, -20 C, 1.98 V only. The crossings were run once with
`make crossings` and the psr and start-up commands named in this table,
outside CI.
