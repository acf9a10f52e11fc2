* startup_curve.sp: output, reference and gates through power-up
.include ../../spice/huab.spice
.include ../bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01 ramp=10u

* supplies and bias, ramped together
vdd      vdd    0      dc {vdd}  pwl(0 0 {ramp} {vdd})
vbr      vbr    0      dc {vdd}  pwl(0 0 {ramp} {vdd})
ibias    0      ibias  dc 10u    pwl(0 0 {ramp} 10u)
rbias    ibias  0      10meg
cbias    ibias  0      1p

* channel, bridge and ADC load
xdut     vdd vbr 0 ibias bra brb inp inn vout vcm  huab
xbridge  bra brb inp inn 0  bridge imbalance={imbalance}
cadc     vout   0      2p

* The run lasts 30 ms, as in the startup bench, so that its settling
* time can be taken against the same 25 to 30 ms mean.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vcm xdut.ga xdut.gb
tran 5u 30m 0 20u
let gate_a = v(xdut.ga)
let gate_b = v(xdut.gb)
wrdata startup_curve.out vout vcm gate_a gate_b
.endc
.end
