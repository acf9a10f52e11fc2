* recovery.sp: supply step, bias loss and carrier overload after power-up
.include ../spice/huab.spice
.include bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01 ramp=1m

* event times, the same as in post.tcl (whole carrier periods)
.param vbr_up=12m      vbr_down=23m
.param bias_off=34m    bias_on=39m
.param carrier_on=50m  overload_from=51m  overload_to=56m
.param stop=67m

* supplies and bias
* VBR takes a 5% step up and back down with 1 us edges, through 1 ohm that
* stands for the bridge regulator's output. IBIAS falls to zero for 5 ms.
vdd      vdd      0        dc {vdd}  pwl(0 0 {ramp} {vdd})
vsense_d vdd      vdd_pin  0
vbr      vbr_src  0        dc {vdd}  pwl(0 0 {ramp} {vdd} {vbr_up} {vdd} {vbr_up+1u} {1.05*vdd}
+                                        {vbr_down} {1.05*vdd} {vbr_down+1u} {vdd})
rbr      vbr_src  vbr      1
vsense_b vbr      vbr_pin  0
ibias    0        ibias    dc 10u    pwl(0 0 {ramp} 10u {bias_off} 10u {bias_off+1u} 0 {bias_on} 0 {bias_on+1u} 10u)
rbias    ibias    0        10meg
cbias    ibias    0        1p

* channel, bridge with branch senses, ADC load
* The carrier is off until carrier_on, then 1 mV peak with a burst of
* 20 mV peak from overload_from to overload_to.
xdut     vdd_pin vbr_pin 0 ibias bra brb inp inn vout vcm  huab
vsense_a bra      bra_gauge  0
vsense_c brb      brb_gauge  0
xbridge  bra_gauge brb_gauge inp inn 0  bridge imbalance={imbalance}
+        vsin=1m carrier_from={carrier_on} vburst=19m burst_from={overload_from} burst_to={overload_to}
cadc     vout     0        2p

* Edges every 5 us from carrier_on place time points there, since the
* carrier fits need eight samples in two periods and ngspice's own steps
* thinned to six at slow_cold after the overload.
vtick    tick     0        pulse(0 1 {carrier_on} 1n 1n 4.999u 10u)
rtick    tick     0        1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vcm inp inn vbr_pin ibias xdut.outp xdut.outn xdut.ga xdut.gb
+    vsense_d#branch vsense_b#branch vsense_a#branch vsense_c#branch
tran 2u 67m 0 20u
let vin = v(inp) - v(inn)
let preamp_cm = (v(xdut.outp) + v(xdut.outn)) / 2
let vbr = v(vbr_pin)
let bias = v(ibias)
let idd = i(vsense_d)
let ibr = i(vsense_b) - i(vsense_a) - i(vsense_c)
let gate_a = v(xdut.ga)
let gate_b = v(xdut.gb)
wrdata recovery.out vout vcm vin preamp_cm vbr bias idd ibr gate_a gate_b
.endc
.end
