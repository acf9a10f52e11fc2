* thd.sp: harmonic distortion at 2 mV peak bridge signal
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
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vsin=2m
cadc     vout   0      2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout inp inn
tran 0.2u 1.4m 0.3m 0.2u
let vin = v(inp) - v(inn)
wrdata thd.out vout vin
.endc
.end
