# HUAB readout channel

HUAB is the analog readout channel of a piezoresistive MEMS magnetometer on
SKY130. It amplifies the 22 kHz resonant carrier of a Wheatstone bridge of
four 1 kohm gauges by 46 dB and rejects the bridge supply's noise by
feedback balancing of the bridge. A triode pfet_01v8 sits in series with
each bridge branch, and a slow loop steers their gates until the
preamplifier's DC output is zero. A 20.2 pF cap_mim_m3_1 (16 units of
25 x 25 um) from each gate to the bridge supply holds Vgs at the carrier, so supply ripple cannot modulate
Rds, and the balanced bridge passes only the ripple that the channel's own
offset leaves. The technique follows "Supply-noise rejection of the
Wheatstone bridge: application to piezoresistive MEMS" (translated title),
sections 3 and 4.

## 1. Block diagram

```
  VBR ──┬───────────────┬─────────────────────────────┐
        │               │                             │
       CA  MPA      MPB  CB        balpair            bias: cascode mirrors,
        │  │GA        GB│ │                            constant-gm core,
        └──┤            ├─┘                            VG_CM replica, VCM
          BRA          BRB                              │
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
is to be drawn as one common-centroid layout. The gain stage is a
two-stage Miller amplifier (gainamp) in a resistive difference network
(gainfb) referred to VCM.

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
| VCM | output | Output reference, 0.83 to 0.92 V over corners (0.87 V at tt) |

## 3. Results

The preamplifier, the balancing pair and its capacitors form the drawn core
(huab_core), which every channel bench simulates as extracted from its
layout (capacitance only). The other blocks are simulated from their
schematics with estimated wire loads. The table gives two sets of figures.

- tt, schematic: the whole channel at tt (1.8 V, 27 C) from the schematic,
  core included, with estimated wire loads and no mismatch, from
  `signoff sim signoff/huab.toml gain thd noise psr psr_unbalanced loop
  stability startup power function bias_start --corner tt --samples 0 --at
  imbalance=-0.01,0.01 --schematic -D core_wires=core_wires`.
- Worst, extracted core: the worst over tt, slow_cold and fast_hot, both
  imbalance signs and, where the row asks for it, 30 mismatch samples, from
  `signoff run signoff/huab.toml` as `make test` runs it, with the core
  extracted.

Where the two imbalance signs differ, the worse is given.

| Figure | Bench | Limit | tt, schematic | Worst, extracted core |
|--------|-------|-------|---------------|-----------------------|
| Gain at 22 kHz | gain | 44 to 48 dB | 46.13 dB | 45.40 dB (slow_cold) to 46.66 dB (fast_hot) |
| THD at 2 mV peak | thd | at most -60 dBc | -83.7 dBc | -80.3 dBc (slow_cold) |
| THD with 30 mismatch samples | thd | at most -60 dBc | | -78.1 dBc (slow_cold); -67.6 dBc at ff, 85 C, 1.62 V |
| Input-referred noise, 21.5 to 22.5 kHz | noise | at most 20 nV/rtHz | 11.3 nV/rtHz | 11.4 nV/rtHz (fast_hot) |
| Core alone, input-referred noise (signoff/huab_core.toml) | core_noise | at most 20 nV/rtHz | | 9.56 nV/rtHz (fast_hot) |
| Dynamic range in 1 kHz | noise | at least 70 dB (stretch) | 71.9 dB | 71.8 dB (fast_hot) |
| Supply rejection, +-1%, no mismatch | psr | at most -72 dB (project row) | -76.6 dB | -77.4 dB (slow_cold) |
| Supply rejection, worst of 30 mismatch samples | psr | at most -64 dB | | -68.2 dB (slow_cold, +1%) |
| Supply rejection, VDD alone | psr | reported | -101.4 dB | -93.7 dB |
| Supply rejection, VBR alone | psr | reported | -76.8 dB | -68.5 dB |
| Plain bridge at 1% | psr_unbalanced | reported | -52.0 dB | -52.0 dB |
| Balance loop crossover | loop | at most 200 Hz | 119 Hz | 139 Hz (fast_hot); 181 Hz at ff, -20 C, 1.62 V |
| Balance loop phase margin | loop | at least 60 deg | 88.0 deg | 87.9 deg |
| Balance loop gain at 0.1 Hz (T0) | loop | at least 40 dB (plan) | 46.0 dB | 44.8 dB |
| Least margin, gain stage and gate common-mode loops | stability | at least 60 deg | 79.4 deg | 77.8 deg (fast_hot) |
| Start-up, 10 us and 1 ms ramps | startup | at most 10 ms | 5.47 ms | 5.52 ms (tt) |
| Bias core settled, 1 ms ramp | bias_start | at most 1000 us | 564 us | 695 us (fast_hot) |
| Power without the bridge, 1.8 V | power | at most 0.5 mW | 0.331 mW | 0.330 mW (tt only) |
| Bridge power, apart | power | reported | 3.21 mW | 3.20 mW |
| Whole channel, carrier gain after balancing | function | 44 to 48 dB | 46.13 dB | 45.40 to 46.66 dB |

Every locked row of the specification except the model's is met at tt,
slow_cold and fast_hot with the core extracted, and the core's own
configuration (signoff/huab_core.toml) passes DRC, LVS and its noise row.
doc/design_review.rst gives the figures at the crossings of the supply,
temperature, process and passive ranges, run on the schematic. Two
crossing figures are not met and stand in signoff/pending: THD with 30
mismatch samples at fs, 85 C, 1.62 V (-58.7 dBc worst), and the loop
crossover with 30 mismatch samples at ff, -20 C, 1.98 V (up to 218 Hz). A whole `.ci/run` on a clean clone
with an empty HOME and the locked files beside it took 9 minutes 56
seconds on 8 cores.

The function bench at tt, as plotted by `make sim`, shows the start-up,
the boosted loop settling by about 3 ms and the balanced carrier after.

![Function bench at tt](doc/function_tt.png)

The core layout is drawn by layout/huab_core.tcl (250 x 422 um, 250
extracted transistors). From the bottom: tail and bias diode, the
interleaved poly loads, the input pair as a two-row common centroid, the
interdigitated balancing pair with Kelvin taps to the MIM bottom plates,
and the two mirrored MIM arrays inside a dummy ring.

![Core layout](doc/huab_core_layout.png)

## 4. Use

Both commands start with tools/setup.sh, which installs any missing
Debian package, so they also serve on a fresh machine.

| Command | What it does |
|---------|--------------|
| `make sim` | Netlists the leaf cells, draws the core and runs the function bench at tt (the whole channel from power-up with a 1 mV carrier), then plots VOUT, GA and GB to doc/function_tt.png |
| `make test` | Netlists, draws the core, runs the measurement tests (tcltest) and then `signoff run` on each configuration in signoff/ |

`make layout` draws the core with Magic into build/layout (.mag and GDS).
`make crossings` runs the benches once at the crossings of the supply,
temperature, process and passive ranges (sweeps/crossings.toml). It is not
part of CI.

The project needs `signoff`, the sign-off command installed on the
machine, Magic, and the SKY130 PDK under $PDK_ROOT. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. Parts
and figures not yet met are listed in signoff/pending, which CI prints.
tools/setup.sh installs the other tools from Debian where they are
missing: ngspice, xschem, Tcl with tcllib, GNU make, patch, Python 3,
gnuplot, netgen and KLayout. .ci/run runs `make test` and prints signoff/pending.

## 5. Sources

| Path | Contents |
|------|----------|
| xschem/ | Leaf cells: balpair and preamp (written by hand), gainamp, gainfb, loopgm, gatecm, bias (typed out by the scripts in xschem/gen) |
| spice/ | Hand-written levels: huab_core, gainstage, huab, and the estimated wire loads (those of the core are used only with its schematic) |
| layout/ | Magic script of the core layout and the script of its picture |
| benches/ | ngspice testbenches and the shared bridge model |
| tcl/ | Measurements used by the benches (Fourier, settling, loop margins) and the plot |
| tests/ | tcltest tests of the measurements, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | Sign-off configurations of the channel and of the drawn core, the locked limits and the pending list |
| sweeps/ | Configuration of the crossing runs, outside CI |
| tools/ | Set-up of the Debian tools |
| doc/ | Design review, design notes and plots |
