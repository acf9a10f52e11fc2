* gain.sp: channel gain at 22 kHz with input-pair headroom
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
let loopgm_input_mv = 1e3 * (v(xdut.outp) - v(xdut.outn))
let preamp_tail_v = v(vdd) - v(xdut.xcore.xpre.tail)
let preamp_pair_sd_v = v(xdut.xcore.xpre.tail) - max(v(xdut.outp), v(xdut.outn))
let gainamp_tail_v = v(vdd) - v(xdut.xgain.xamp.tail)
let gainamp_pair_sd_v = v(xdut.xgain.xamp.tail) - max(v(xdut.xgain.xamp.first_stage), v(xdut.xgain.xamp.mirror))
let loopgm_tail_v = v(vdd) - v(xdut.xloop.tail)
let loopgm_pair_sd_v = v(xdut.xloop.tail) - max(v(xdut.xloop.fold_a), v(xdut.xloop.fold_b))
let gate_a_v = v(xdut.ga)
let gate_b_v = v(xdut.gb)
print residual_uv loopgm_input_mv gate_a_v gate_b_v
print preamp_tail_v preamp_pair_sd_v gainamp_tail_v gainamp_pair_sd_v loopgm_tail_v loopgm_pair_sd_v
ac lin 1 22k 22k
let gain_db = vdb(vout) - db(v(inp) - v(inn))
print gain_db
.endc
.end
