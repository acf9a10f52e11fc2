* outage.sp: supply outage after settling, restart without carrier
.include ../spice/huab.spice
.include bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01 ramp=10u

* event times, the same as in post.tcl
.param outage_from=12m  fall=10u  outage_low=100u  stop=42.11m
.param return_from={outage_from + fall + outage_low}

* supplies and bias
* VDD and VBR power up in 10 us, run settled, fall together to 0 V in
* 10 us, stay there 100 us and return over {ramp}. IBIAS follows them.
vdd      vdd    0      dc {vdd}  pwl(0 0 10u {vdd} {outage_from} {vdd} {outage_from + fall} 0
+                                        {return_from} 0 {return_from + ramp} {vdd})
vbr      vbr    0      dc {vdd}  pwl(0 0 10u {vdd} {outage_from} {vdd} {outage_from + fall} 0
+                                        {return_from} 0 {return_from + ramp} {vdd})
ibias    0      ibias  dc 10u    pwl(0 0 10u 10u {outage_from} 10u {outage_from + fall} 0
+                                        {return_from} 0 {return_from + ramp} 10u)
rbias    ibias  0      10meg
cbias    ibias  0      1p

* channel, bridge and ADC load
xdut     vdd vbr 0 ibias bra brb inp inn vout vcm  huab
xbridge  bra brb inp inn 0  bridge imbalance={imbalance}
cadc     vout   0      2p

* Floating series nodes stall the time step while the supply is low, as in
* startup.sp.
.option rshunt=1e14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vout vcm inp inn xdut.outp xdut.outn xdut.ga xdut.gb xdut.boost_n xdut.pdn
tran 5u 42.11m 0 20u
let supply = v(vdd)
let vin = v(inp) - v(inn)
let preamp_cm = (v(xdut.outp) + v(xdut.outn)) / 2
let gate_a = v(xdut.ga)
let gate_b = v(xdut.gb)
let boost_n = v(xdut.boost_n)
let pdn = v(xdut.pdn)
wrdata outage.out vout vcm vin preamp_cm supply gate_a gate_b boost_n pdn
.endc
.end
