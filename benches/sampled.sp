* sampled.sp: output into a switched 2 pF sampling capacitor
.include ../spice/huab.spice
.include bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* sampling clock, 8 samples per carrier period
.param period={1/(8*22k)} edge=2n
.param track_on=0.2u track_off=2.8u reset_on=4.4u reset_off=5.4u

* The clocks start at 0.1 ms, because their edges take most of the run
* time, and the held values are taken from 0.3 ms, once the channel has
* settled from the onset of sampling. The second run holds every clock idle
* and loads VOUT with a fixed 2 pF instead, as the reference for the
* settling error.
.param clock_start=0.1m sampling=1
.param clock_delay={clock_start+(1-sampling)*1} fixed_load={2p*(1-sampling)+1a}

* ----------------------------------------------------------------------------
* Channel and bridge
* ----------------------------------------------------------------------------

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p

xdut     vdd vbr 0 ibias bra brb inp inn vout vcm  huab
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vsin=2m
cfixed   vout   0      {fixed_load}

* ----------------------------------------------------------------------------
* Sampling capacitor and switches
* ----------------------------------------------------------------------------
* The capacitor is reset to VSS before every track phase, the worst
* kickback into VOUT. Low-threshold devices keep both halves of the gate
* conducting across the swing at 1.62 V and -20 C.

* clocks
vtrack   track_src    0  pulse(0 {vdd} {clock_delay+track_on} {edge} {edge} {track_off-track_on-edge} {period})
vtrackb  track_b_src  0  pulse({vdd} 0 {clock_delay+track_on} {edge} {edge} {track_off-track_on-edge} {period})
vreset   reset_src    0  pulse(0 {vdd} {clock_delay+reset_on} {edge} {edge} {reset_off-reset_on-edge} {period})
rtrack   track_src    track    200
rtrackb  track_b_src  track_b  200
rreset   reset_src    reset    200

* transmission gate, reset switch and capacitor
xmtn     vout    track    held    0    sky130_fd_pr__nfet_01v8_lvt  W=4  L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtp     vout    track_b  held    vdd  sky130_fd_pr__pfet_01v8_lvt  W=16 L=0.35 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmreset  held    reset    0       0    sky130_fd_pr__nfet_01v8      W=4  L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
csample  held    0        2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sampled run
save held track vout inp inn xdut.ga xdut.gb
tran 0.1u 0.67m 0.29m 0.1u
let vin = v(inp) - v(inn)
let gate_a = v(xdut.ga)
let gate_b = v(xdut.gb)
wrdata sampled.out held track vout vin gate_a gate_b

* reference run
alterparam sampling=0
reset
save vout
tran 0.2u 0.67m 0.29m 0.2u
wrdata reference.out vout
.endc
.end
