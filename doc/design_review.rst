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
     - Met at the three corners (pair 0.35 V or more, tail 0.30 V or
       more) and at the crossings run once (pair 0.16 V at ff, 85 C,
       1.62 V before the load change, see the design notes, 1.2).
   * - 2
     - Balance loop DC gain near 2 with a 100 Mohm gate node.
     - Fatal
     - Four-device L 20 um stacks on each gate branch, 11 to 13 Gohm per
       gate; transistor common-mode sense.
     - loop bench prints t0_db; psr bench prints the residual.
     - Met: T0 about 46 dB at 0.1 Hz, residual under 35 uV without
       mismatch.
   * - 3
     - Offset budget used one device's sigma.
     - Major
     - Input devices of 10,000 um^2 each, budget at 3.14 sigma.
     - psr row, 30 samples at each corner and imbalance sign.
     - Met on the schematic: worst of 180 samples -66.3 dB against
       -64 dB. The 300-sample spread at slow_cold has not been run.
   * - 4
     - loopgm output branches set a millivolt offset.
     - Major
     - 2.5 nA per side, folded 1:1 and never divided; separate start-up
       pull-down.
     - loop and psr benches print loopgm's differential input.
     - Met: loopgm offset sigma 0.70 mV at tt (block run, 30 samples).
   * - 5
     - Triode residual sized at the balanced point.
     - Major
     - Balancing pair W/L 10,000 at minimum length, sized at slow_cold
       and +-1%.
     - psr at slow_cold with mismatch off.
     - Met: -76.2 dB at slow_cold, +1% (target -76 dB).
   * - 6
     - Gain stage's own VDD path.
     - Major
     - lvt PMOS input, NMOS driver with cascoded PMOS load.
     - psr bench prints VDD-only and VBR-only figures.
     - Met: VDD alone -104 dB or better input-referred.
   * - 7
     - Crossover spread with a PTAT replica current.
     - Major
     - loopgm and gatecm from the constant-gm core, replica current
       (VBR - 0.2 V)/R_r.
     - loop bench at the three corners; crossings run once.
     - Met at the corners. Crossings: 118 to 157 Hz (run before the
       preamp load change).
   * - 8
     - Start-up budget left out bias and ramp.
     - Major
     - Budget with bias, ramp and pull-down; rows at 10 us and 1 ms ramps.
     - startup row.
     - See section 2, case 1.
   * - 9
     - Power bench counted the bridge.
     - Minor
     - Separate VDD and VBR sources, 0 V sense in the VDD lead, bridge
       printed apart.
     - power row.
     - Met: 0.28 mW at tt.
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
     - Met: least margin 67.6 degrees over 0 and +-1% imbalance.
