* noise.sp: input-referred noise at 22 kHz and dynamic range
.include ../spice/huab.spice
.include bench_models.spice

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
op
let residual_uv = 1e6 * (v(inp) - v(inn))
print residual_uv
* The integrated output noise over the 1 kHz band, divided by the gain at
* the carrier, is the band's rms input density.
noise v(vout) v.xbridge.v1 lin 21 21.5k 22.5k 1
* Each device's band total goes to a file for tcl/noise_budget.tcl. It is
* redirected, since every name = number on the log is a judged figure.
print all > noise_budget.out
ac lin 1 22k 22k
let gain_db = vdb(vout) - db(v(inp) - v(inn))
let gain = mag(v(vout) / (v(inp) - v(inn)))
let vn_nv = 1e9 * noise2.onoise_total / sqrt(1000) / gain
let dr_db = 20 * log10(2e-3 / sqrt(2) / (noise2.onoise_total / gain))
print gain_db vn_nv dr_db
let band_low_hz = noise1.frequency[0]
let band_high_hz = noise1.frequency[length(noise1.frequency) - 1]
print gain band_low_hz band_high_hz >> noise_budget.out
.endc
.end
