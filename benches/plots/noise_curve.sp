* noise_curve.sp: input-referred noise density against frequency
.include ../../spice/huab.spice
.include ../bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p

* channel, bridge and ADC load
xdut     vdd vbr 0 ibias bra brb inp inn vout vcm  huab
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vac=1
cadc     vout   0      2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let residual_uv = 1e6 * (v(inp) - v(inn))
print residual_uv

* The output density is divided by the gain from the differential input,
* not by ngspice's gain from the one source named below.
noise v(vout) v.xbridge.v1 dec 20 100 1meg
ac dec 20 100 1meg
let density_nv = 1e9 * noise1.onoise_spectrum / mag(v(vout) / (v(inp) - v(inn)))
wrdata noise_curve.out density_nv
.endc
.end
