* function.sp: whole channel from power-up with a 1 mV carrier
.include ../spice/huab.spice
.include bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01 ramp=1m

* supplies and bias, ramped together
vdd      vdd    0      dc {vdd}  pwl(0 0 {ramp} {vdd})
vbr      vbr    0      dc {vdd}  pwl(0 0 {ramp} {vdd})
ibias    0      ibias  dc 10u    pwl(0 0 {ramp} 10u)
rbias    ibias  0      10meg
cbias    ibias  0      1p

* channel, bridge with carrier, ADC load
xdut     vdd vbr 0 ibias bra brb inp inn vout vcm  huab
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vsin=1m
cadc     vout   0      2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vcm inp inn xdut.ga xdut.gb
tran 1u 15m 0 1u
let vin = v(inp) - v(inn)
let gate_a = v(xdut.ga)
let gate_b = v(xdut.gb)
wrdata function.out vout vin vcm gate_a gate_b
.endc
.end
