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

* Channel blocks placed in the deck itself, as in huab, so that the
* probes below reach inside the drawn core.
vcore_vdd vdd   core_vdd  dc 0
vcore_ibn core_ibn ipre   dc 0
xcore    core_vdd vbr 0 inp inn bra brb ga gb outp outn core_ibn  huab_core
xgain    vdd 0 outp outn vcm vout iga                       gainstage
xloop    vdd 0 outp outn ga gb cmc pdn boost_n ilgm         loopgm
xcm      vdd 0 ga gb vg_cm cmc pdn boost_n igcm             gatecm
xbias    vdd vbr 0 ibias ipre iga ilgm igcm ispare vg_cm vcm bias
xcwire   0 vbr inp inn bra brb ga gb outp outn              core_wires
xwire    0 vbr vout vcm cmc pdn boost_n ipre iga ilgm igcm vg_cm ga gb top_wires

* bridge and ADC load
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vac=1
cadc     vout   0      2p

.control
set num_threads=1
op
let residual_uv = 1e6 * (v(inp) - v(inn))
let loopgm_input_mv = 1e3 * (v(outp) - v(outn))
let preamp_tail_v = v(vdd) - v(xcore.xpre.tail)
let preamp_pair_sd_v = v(xcore.xpre.tail) - max(v(outp), v(outn))
let gainamp_tail_v = v(vdd) - v(xgain.xamp.tail)
let gainamp_pair_sd_v = v(xgain.xamp.tail) - max(v(xgain.xamp.first_stage), v(xgain.xamp.mirror))
let loopgm_tail_v = v(vdd) - v(xloop.tail)
let loopgm_pair_sd_v = v(xloop.tail) - max(v(xloop.fold_a), v(xloop.fold_b))
let gate_a_v = v(ga)
let gate_b_v = v(gb)
let vcm_v = v(vcm)
let vout_v = v(vout)
print residual_uv loopgm_input_mv gate_a_v gate_b_v vcm_v vout_v
print preamp_tail_v preamp_pair_sd_v gainamp_tail_v gainamp_pair_sd_v loopgm_tail_v loopgm_pair_sd_v

* Preamp operating point, compared with the core_noise bench. The core's
* VDD feeds only the tail and the bias diode.
let preamp_cm_v = (v(outp) + v(outn)) / 2
let preamp_pair_ua = 1e6 * (i(vcore_vdd) - i(vcore_ibn))
print preamp_cm_v preamp_pair_ua
ac lin 1 22k 22k
let gain_db = vdb(vout) - db(v(inp) - v(inn))
print gain_db
.endc
.end
