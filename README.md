# HUAB readout channel

HUAB is the analog readout channel of a piezoresistive MEMS magnetometer on
SKY130. It amplifies the 22 kHz resonant carrier of a Wheatstone bridge of
four 1 kohm gauges by 46 dB and rejects the bridge supply's noise by
feedback balancing of the bridge. A triode pfet_01v8 sits in series with
each bridge branch, and a slow loop steers their gates until the
preamplifier's DC output is zero. A 20 pF cap_mim_m3_1 from each gate to the
bridge supply holds Vgs at the carrier, so supply ripple cannot modulate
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
| VCM | output | Output reference, about 0.9 V |

## 3. Results at the typical corner

The table gives the channel's figures at tt (1.8 V, 27 C), from the
schematic with estimated wire loads. No layout has been drawn yet, so no
figure comes from an extracted netlist. The figures below come from one run,
`signoff sim signoff/huab.toml gain thd noise psr loop stability startup
power function bias_start --corner tt --samples 0 --at
imbalance=-0.01,0.01`, on the schematic without mismatch. Where the two
imbalance signs differ, the worse is given. The psr row's worst mismatch
sample comes from `signoff sim signoff/huab.toml psr` (30 samples at each
corner and sign, as in `make test`).

| Figure | Bench | Limit | tt, schematic |
|--------|-------|-------|---------------|
| Gain at 22 kHz | gain | 44 to 48 dB | 46.13 dB |
| THD at 2 mV peak | thd | at most -60 dBc | -82.1 dBc |
| Input-referred noise, 21.5 to 22.5 kHz | noise | at most 20 nV/rtHz | 11.4 nV/rtHz |
| Dynamic range in 1 kHz | noise | at least 70 dB (stretch) | 71.9 dB |
| Supply rejection, +-1%, no mismatch | psr | at most -64 dB | -76.7 dB |
| Supply rejection, worst of 30 mismatch samples (all corners) | psr | at most -64 dB | -66.1 dB at slow_cold |
| Supply rejection, VDD alone | psr | reported | -100.0 dB |
| Supply rejection, VBR alone | psr | reported | -77.1 dB |
| Plain bridge at 1% | psr_unbalanced | reported | -52.0 dB |
| Balance loop crossover | loop | at most 200 Hz | 135 Hz |
| Balance loop phase margin | loop | at least 60 deg | 87.7 deg |
| Balance loop gain at 0.1 Hz (T0) | loop | at least 40 dB (plan) | 46.3 dB |
| Least margin, gain stage and gate common-mode loops | stability | at least 60 deg | 69.8 deg |
| Start-up, 10 us and 1 ms ramps | startup | at most 10 ms | 5.09 ms |
| Bias core settled, 1 ms ramp | bias_start | at most 1000 us | 565 us |
| Power without the bridge, 1.8 V | power | at most 0.5 mW | 0.277 mW |
| Bridge power, apart | power | reported | 3.21 mW |
| Whole channel, carrier gain after balancing | function | 44 to 48 dB | 46.13 dB |

Every locked row of the specification except the model's is met at tt,
slow_cold and fast_hot on the schematic. The rows at every corner, with
mismatch, are printed by `make test`. doc/design_review.rst gives the
figures at the crossings of the supply, temperature and passive ranges.

The function bench at tt, as plotted by `make sim`, shows the start-up,
the boosted loop settling by about 3 ms and the balanced carrier after.

![Function bench at tt](doc/function_tt.png)

## 4. Use

Both commands start with tools/setup.sh, which installs any missing
Debian package, so they also serve on a fresh machine.

| Command | What it does |
|---------|--------------|
| `make sim` | Netlists the leaf cells and runs the function bench at tt (the whole channel from power-up with a 1 mV carrier), then plots VOUT, GA and GB to doc/function_tt.png |
| `make test` | Netlists, runs the measurement tests (tcltest) and then `signoff run` on each configuration in signoff/ |

`make crossings` runs the benches once at the crossings of the supply,
temperature, process and passive ranges (sweeps/crossings.toml). It is not
part of CI.

The project needs `signoff`, the sign-off command installed on the
machine, and the SKY130 PDK under $PDK_ROOT. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. Parts
and figures not yet met are listed in signoff/pending, which CI prints.
tools/setup.sh installs the other tools from Debian where they are
missing: ngspice, xschem, Tcl with tcllib, GNU make, patch, Python 3 and
gnuplot. .ci/run runs `make test` and prints signoff/pending.

## 5. Sources

| Path | Contents |
|------|----------|
| xschem/ | Leaf cells: balpair and preamp (written by hand), gainamp, gainfb, loopgm, gatecm, bias (typed out by the scripts in xschem/gen) |
| spice/ | Hand-written levels: huab_core, gainstage, huab, and the estimated wire loads |
| benches/ | ngspice testbenches and the shared bridge model |
| tcl/ | Measurements used by the benches (Fourier, settling, loop margins) and the plot |
| tests/ | tcltest tests of the measurements, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| sweeps/ | Configuration of the crossing runs, outside CI |
| tools/ | Set-up of the Debian tools |
| doc/ | Design review, design notes and plots |
