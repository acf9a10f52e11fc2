* gain_curve.sp: channel gain against frequency
.include ../../spice/huab.spice
.include ../bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p

* Channel, bridge and ADC load. The carrier sources give 1 V across the
* open bridge, so VOUT alone is the gain from the gauges, where the balance
* loop takes out the slow part of the signal.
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
ac dec 20 10 10meg
let gain_db = vdb(vout) - db(v(inp) - v(inn))
let source_db = vdb(vout)
wrdata gain_curve.out gain_db source_db
.endc
.end
