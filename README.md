# HUAB readout channel

HUAB is the analog readout channel of a piezoresistive MEMS magnetometer on
SKY130. It amplifies the 22 kHz resonant carrier of a Wheatstone bridge of
four 1 kohm gauges by 46 dB and rejects the bridge supply's noise by
feedback balancing of the bridge. A triode pfet_01v8 sits in series with
each bridge branch, and a slow loop steers their gates until the
preamplifier's DC output is zero. Each gate holds 20.2 pF of
cap_mim_m3_1 in 16 units of 25 x 25 um. Ten go to the bridge supply and
hold Vgs at the carrier, so supply ripple cannot modulate Rds through the
gate. Six go to the device's own drain, so the gate follows part of its
Vsd ripple, which cancels the growth of Rds with Vsd in triode. The
balanced bridge then passes only the ripple that the channel's own offset
leaves. The gates' mean is held
at VG_CM, set by a triode replica of the balancing device so that the
loop's crossover follows resistor and capacitor ratios. The technique follows "Supply-noise rejection of the
Wheatstone bridge: application to piezoresistive MEMS" (translated title),
sections 3 and 4.

## 1. Block diagram

```
  VBR ──┬───────────────┬─────────────────────────────┐
        │               │                             │
       CA  MPA      MPB  CB        balpair            bias: cascode mirrors,
        │  │GA        GB│ │                            constant-gm core,
        └──┼──CAD  CBD──┼─┘                            VG_CM triode replica, VCM
           │   │    │   │                               │
          BRA──┘    └──BRB                              │
           R1           R2          gauges (bench)      │ IPRE IGA ILGM IGCM
           ├── INP  INN ─┤                              │ VG_CM VCM
           R3           R4                              │
  VSS ─────┴─────────────┴────                          │
                INP, INN ──> preamp ──OUTP/OUTN──> gainfb + gainamp ──> VOUT (2 pF ADC)
                                          │                    VCM
                                          └──> loopgm ──> GA, GB
                                                 ^ CMC, PDN, BOOST_N
                                               gatecm (gate mean at VG_CM)
```

The preamplifier and the balancing pair form the core (huab_core), which
is drawn as one common-centroid layout. The gain stage is a two-stage
Miller amplifier (gainamp) in a resistive difference network (gainfb)
referred to VCM. A second copy of gainfb, with OUTP and OUTN swapped and
closed by a quarter-current amplifier (gainreplica) whose output is not
used, loads the other preamplifier output alike, so the preamplifier
outputs carry no carrier common mode.

## 2. Ports

The channel's ports are listed below. The gauges belong to the testbench.

| Port | Direction | Function |
|------|-----------|----------|
| VDD | supply | Channel supply, 1.62 to 1.98 V |
| VBR | supply | Bridge top rail, sources and n-well of the balancing pair, MIM bottom plates, VG_CM replica |
| VSS | ground | Common ground |
| IBIAS | input | 10 uA from the bench into an NMOS cascode diode |
| BRA, BRB | output | Balancing PMOS drains, to the bridge branches |
| INP, INN | input | Bridge midpoints |
| VOUT | output | Single-ended output centred on VCM, drives the ADC sampling capacitor |
| VCM | output | Output reference, 0.81 to 0.84 V over corners (0.81 V at tt) |

## 3. Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the
electrical characteristics over the corners, the noise table, the curves,
the real-number model and the layout. The table below gives the main
figures from `signoff run signoff/huab.toml` as `make test` runs it: the
worst over tt, slow_cold and fast_hot, both imbalance signs and, where
the row asks for it, 30 mismatch samples, with the core extracted from
its layout and the other blocks from their schematics.

| Figure | Limit | Worst |
|--------|-------|-------|
| Gain at 22 kHz | 44 to 48 dB | 45.32 to 46.95 dB |
| THD at 2 mV peak, 30 mismatch samples | at most -60 dBc | -72.3 dBc |
| THD into the sampled 2 pF load | at most -60 dBc | -72.6 dBc |
| Input-referred noise at 22 kHz | at most 20 nV/rtHz | 12.2 nV/rtHz |
| Supply rejection at 1%, worst mismatch sample | at most -64 dB | -73.3 dB |
| Supply rejection at 1%, mismatch off | at most -84 dB | -90.5 dB |
| Supply rejection with 50 fF more on one or both gates, 30 samples at slow_cold | at most -64 dB | -70.5 dB |
| Supply rejection from 20 Hz to 50 kHz, against the plain bridge | at most 0 dB | -13.7 dB |
| Balance loop crossover and phase margin | at most 200 Hz, at least 60 deg | 147 Hz, 88.1 deg |
| Start-up | at most 10 ms | 7.01 ms |
| Start-up after 100 us with the supply at 0 V | at most 10 ms | 6.87 ms |
| Recovery after overload, VBR step and bias loss | at most 10 ms | 6.79 ms |
| Power without the bridge, 1.8 V | at most 0.5 mW | 0.274 mW |
| Model gain against the transistors | at most 0.5 dB | 0.0006 dB |
| Model supply feedthrough against the transistors | at most 3 dB | 6.72 dB, not met |

Every row of the specification is met at the three corners, with the
core extracted. The core's own configuration (signoff/huab_core.toml)
passes DRC, LVS and its noise row, and signoff/huab_crossings.toml
passes. signoff/huab.toml ends in SIGNOFF OPEN, since one project row,
the model's supply feedthrough against the transistors, is missed (6.72
dB at slow_cold against 3 dB) and stands in signoff/pending. With the
drain units the transistors' feedthrough without mismatch is the small
difference of two large terms, which the fitted pair law of the model
does not resolve well enough (design notes, 8.5). The stretch row for
supply rejection (at most -72 dB) is met, at -73.3 dB worst of 30
samples.

signoff/huab_crossings.toml holds the cases found at crossings outside
the locked corners, each with mismatch: THD at fs, 85 C, 1.62 V with high
RC (-68.8 dBc worst of 30); the loop crossover at the four cold fs and ff
crossings (167 Hz worst of 30, phase margin 87.3 degrees or more); and
start-up at 0.3 % imbalance at sf, 85 C, 1.98 V with low RC and at ss,
-20 C, 1.62 V with resistors low and capacitors high (7.52 ms worst of
10). doc/design_review.rst gives the figures at the crossings of the
supply, temperature, process and passive ranges.

A clean clone's `.ci/run` took 43 minutes on 8 cores (2551 s, empty
HOME), which is over the 30 minutes aimed at. The three configurations
run side by side. Most of the time is the mismatch samples of the supply
rejection and THD rows (about 300 runs at the three corners) and the
crossing rows with mismatch (about 170 runs).

The function bench at tt, as plotted by `make sim`, shows the start-up,
the boosted loop settling by about 3.5 ms and the balanced carrier after.

![Function bench at tt](doc/function_tt.png)

The core layout is drawn by layout/huab_core.tcl (250 x 422 um, 250
extracted transistors). From the bottom: tail and bias diode, the
interleaved poly loads, the input pair as a two-row common centroid, the
interdigitated balancing pair with Kelvin taps from its source and drain
collectors to the MIM bottom plates, and one MIM array inside a dummy
ring, in which the four groups of holding units (each gate's source and
drain units) are interleaved about a common centre.

![Core layout](doc/huab_core_layout.png)

## 4. Use

Both commands start with tools/setup.sh, which installs any missing
Debian package, so they also serve on a fresh machine.

| Command | What it does |
|---------|--------------|
| `make sim` | Netlists the leaf cells, draws the core and runs the function bench at tt (the whole channel from power-up with a 1 mV carrier), then plots VOUT, GA and GB to doc/function_tt.png |
| `make test` | Netlists, draws the core, runs the measurement tests (tcltest), writes the noise table again into build/doc and then runs `signoff run` on each configuration in signoff/ |

`make layout` draws the core with Magic into build/layout (.mag and GDS).
`make noise-table` writes the datasheet's noise table (doc/noise_table.rst)
from a noise run and the psr row's 30 mismatch samples at tt, and `make test` writes it again into
build/doc for sign-off to compare. `make characteristics` writes the
datasheet's table (doc/characteristics.rst) from the values of the last
`make test`. `make plots` writes the datasheet's curves and
`make model-sweeps` the model's sweeps of amplitude and feedthrough, with
their tables, into doc/. These three are not part of CI.
`make crossings` runs the benches once at the crossings of the supply,
temperature, process and passive ranges (sweeps/crossings.toml), THD
and supply rejection with 30 mismatch samples at every fs and sf
crossing, and the balance loop with 30 mismatch samples at every
crossing. `make straps` extracts the core with resistance and prints the
balancing devices' source and drain strap resistance. `make
offset-budget` runs the psr row's 30 samples on the schematic and prints
the share of each mismatch source in the worst sample at tt, slow_cold
and fast_hot, and the spread of the main shares at slow_cold (datasheet
section 6.1). None of these three is part of CI.

The project needs `signoff`, the sign-off command installed on the
machine, Magic, and the SKY130 PDK under $PDK_ROOT. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. Parts
and figures not yet met are listed in signoff/pending, which CI prints.
tools/setup.sh installs the other tools from Debian where they are
missing: ngspice, xschem, Tcl with tcllib, GNU make, patch, Python 3,
gnuplot, netgen, KLayout and Icarus Verilog. .ci/run runs `make test` and prints signoff/pending.

## 5. Sources

| Path | Contents |
|------|----------|
| xschem/ | Leaf cells: balpair and preamp (written by hand), gainamp, gainreplica, gainfb, loopgm, gatecm, bias (typed out by the scripts in xschem/gen), and bias_loops, the bias cell with its loops cut for the stability probes |
| spice/ | Hand-written levels: huab_core, gainstage, huab, and the estimated wire loads (those of the core are used only with its schematic) |
| layout/ | Magic script of the core layout and the script of its picture |
| benches/ | ngspice testbenches and the shared bridge model; benches/model holds the model bench's block decks, benches/plots the decks of the datasheet curves |
| model/ | Real-number SystemVerilog model of the channel and its testbench |
| tcl/ | Measurements used by the benches (Fourier, settling, loop margins), the model bench and sweeps, the noise budget, the datasheet table and the plots |
| tests/ | tcltest tests of the measurements, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | Sign-off configurations of the channel, of the drawn core and of the channel at crossings outside the locked corners, the locked limits and the pending list |
| sweeps/ | Configurations of the crossing runs and the datasheet curves, outside CI |
| tools/ | Set-up of the Debian tools |
| doc/ | Datasheet, design review, design notes, generated tables and plots |
