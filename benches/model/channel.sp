* channel.sp: channel gain and supply rejection at 22 kHz, both imbalance signs
.include ../../spice/huab.spice
.include ../bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p

* channel as the top level places it, bridge and ADC load
xdut     vdd vbr 0 ibias bra brb inp inn vout vcm  huab
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vac=1
cadc     vout   0      2p

* The psr bench's analyses at +imbalance and then at -imbalance, with the
* gain of each sign's own run.
.control
set num_threads=1
let sign = 1
while sign > -2
  op
  let residual_uv = 1e6 * (v(inp) - v(inn))
  print residual_uv
  ac lin 1 22k 22k
  let gain_db = vdb(vout) - db(v(inp) - v(inn))
  print gain_db
  set gain = $&gain_db
  alter @v.xbridge.v1[acmag] = 0
  alter @v.xbridge.v4[acmag] = 0
  alter @vdd[acmag] = 1
  alter @vbr[acmag] = 1
  ac lin 1 22k 22k
  let psr_db = vdb(vout) - $gain
  print psr_db
  alter @vdd[acmag] = 0
  alter @vbr[acmag] = 0
  alter @v.xbridge.v1[acmag] = 1
  alter @v.xbridge.v4[acmag] = 1
  let sign = sign - 2
  alterparam imbalance = -0.01
  reset
end
.endc
.end
