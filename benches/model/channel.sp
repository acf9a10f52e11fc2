* channel.sp: channel gain at 22 kHz and the loop's operating point
.include ../../spice/huab.spice
.include ../bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p

* Channel blocks placed in the deck, as in huab, with a sense source in
* loopgm's bias lead.
xcore    vdd vbr 0 inp inn bra brb ga gb outp outn ipre     huab_core
xgain    vdd 0 outp outn vcm vout iga                       gainstage
xloop    vdd 0 outp outn ga gb cmc pdn boost_n ilgm_in      loopgm
xcm      vdd 0 ga gb vg_cm cmc pdn boost_n igcm             gatecm
xbias    vdd vbr 0 ibias ipre iga ilgm igcm ispare vg_cm vcm bias
xcwire   0 vbr inp inn bra brb ga gb outp outn              core_wires
xwire    0 vout vcm cmc pdn boost_n ipre iga ilgm igcm vg_cm top_wires
vilgm    ilgm_in ilgm  dc 0

* bridge and ADC load
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vac=1
cadc     vout   0      2p

.control
set num_threads=1
op
let residual_uv = 1e6 * (v(inp) - v(inn))
let gate_a_v = v(ga)
let gate_b_v = v(gb)
let vg_cm_v = v(vg_cm)
let out_cm_v = (v(outp) + v(outn)) / 2
let cmc_v = v(cmc)
let pdn_v = v(pdn)
let boost_n_v = v(boost_n)
let loopgm_bias_a = i(vilgm)
print residual_uv gate_a_v gate_b_v vg_cm_v out_cm_v cmc_v pdn_v boost_n_v loopgm_bias_a
ac lin 1 22k 22k
let gain_db = vdb(vout) - db(v(inp) - v(inn))
print gain_db
.endc
.end
