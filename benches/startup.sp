* startup.sp: power-up without carrier, output settling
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

* The inner nodes of loopgm's series stacks carry no current while the
* supply is low and stall the time step at hot, slow NMOS corners. 1e14 ohm
* from every node, against 5 Gohm at the gates, gives them a DC path.
.option rshunt=1e14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vcm inp inn xdut.outp xdut.outn xdut.ga xdut.gb
tran 5u 30m 0 20u
let vin = v(inp) - v(inn)
let preamp_cm = (v(xdut.outp) + v(xdut.outn)) / 2
let gate_a = v(xdut.ga)
let gate_b = v(xdut.gb)
wrdata startup.out vout vcm vin preamp_cm gate_a gate_b
.endc
.end
