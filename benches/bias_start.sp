* bias_start.sp: bias core start-up after the supply ramp
.include ../spice/huab.spice
.include bench_models.spice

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn vcm vout inp inn
tran 2u 12m 0 20u
let preamp_cm = (v(xdut.outp) + v(xdut.outn)) / 2
let vin = v(inp) - v(inn)
wrdata bias_start.out preamp_cm vcm vout vin
.endc
.end
