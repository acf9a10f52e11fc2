* core_noise.sp: input-referred noise of the core at 22 kHz
.include ../spice/huab.spice
.include bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p

* The whole channel is the core's fixture, so the gates are balanced by
* loopgm, the tail is fed from the bias cell and OUTP, OUTN carry the gain
* stage's input resistors.
xdut     vdd vbr 0 ibias bra brb inp inn vout vcm  huab
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vac=1
cadc     vout   0      2p

.control
set num_threads=1
op
let residual_uv = 1e6 * (v(inp) - v(inn))
print residual_uv
* The preamp output's noise in the 1 kHz band, divided by the core's own
* gain at the carrier, is the band's rms density at the bridge.
noise v(xdut.outp, xdut.outn) v.xbridge.v1 lin 21 21.5k 22.5k
ac lin 1 22k 22k
let core_gain_db = db(v(xdut.outp) - v(xdut.outn)) - db(v(inp) - v(inn))
let core_gain = mag((v(xdut.outp) - v(xdut.outn)) / (v(inp) - v(inn)))
let vn_nv = 1e9 * noise2.onoise_total / sqrt(1000) / core_gain
print core_gain_db vn_nv
.endc
.end
