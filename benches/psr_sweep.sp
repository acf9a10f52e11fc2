* psr_sweep.sp: balanced supply rejection against the plain bridge, 20 Hz to 50 kHz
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

* plain bridge on the same VBR, no channel
xplain   vbr vbr plain_p plain_n 0  bridge imbalance={imbalance}
rplain_p plain_p 0     1g
rplain_n plain_n 0     1g

.control
set num_threads=1
op
let residual_uv = 1e6 * (v(inp) - v(inn))
print residual_uv

* signal path
ac dec 20 20 50k
let gain_db = vdb(vout) - db(v(inp) - v(inn))

* VDD and VBR rippled together
alter @v.xbridge.v1[acmag] = 0
alter @v.xbridge.v4[acmag] = 0
alter @vdd[acmag] = 1
alter @vbr[acmag] = 1
ac dec 20 20 50k
let psr_db = vdb(vout) - ac1.gain_db
let plain_db = db(v(plain_p) - v(plain_n))
let excess = psr_db - plain_db
let margin_db = vecmax(excess)
let worst_psr_db = vecmax(psr_db)
print margin_db worst_psr_db
.endc
.end
