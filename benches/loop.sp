* loop.sp: balance loop gain by series injection at loopgm inputs
.include ../spice/huab.spice
.include bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* Channel with a differential voltage injection in series with loopgm's
* inputs. Below about 10 kHz loopgm's gates present no load to the 28 kohm
* preamp outputs, so T = -(OUTP - OUTN) / (LOOP_P - LOOP_N) is the loop gain
* there. Above it the injection reads through the gate capacitance, and |T|
* rises again with no loop behind it.
.subckt huab_injected VDD VBR VSS IBIAS BRA BRB INP INN VOUT VCM
xcore   VDD VBR VSS INP INN BRA BRB GA GB OUTP OUTN ipre   huab_core
xgain   VDD VSS OUTP OUTN VCM VOUT iga                     gainstage
vinj_p  loop_p OUTP dc 0 ac 0.5
vinj_n  loop_n OUTN dc 0 ac 0.5 180
xloop   VDD VSS loop_p loop_n GA GB cmc pdn boost_n ilgm   loopgm
xcm     VDD VSS GA GB vg_cm cmc pdn boost_n igcm           gatecm
xbias   VDD VBR VSS IBIAS ipre iga ilgm igcm ispare vg_cm VCM bias
xcwire  VSS VBR INP INN BRA BRB GA GB OUTP OUTN            core_wires
xwire   VSS VBR VOUT VCM cmc pdn boost_n ipre iga ilgm igcm vg_cm GA GB top_wires
.ends huab_injected

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p

* channel, bridge and ADC load
xdut     vdd vbr 0 ibias bra brb inp inn vout vcm  huab_injected
xbridge  bra brb inp inn 0  bridge imbalance={imbalance}
cadc     vout   0      2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let residual_uv = 1e6 * (v(inp) - v(inn))
let loopgm_input_mv = 1e3 * (v(xdut.loop_p) - v(xdut.loop_n))
print residual_uv loopgm_input_mv
ac dec 20 0.01 1meg
let returned = v(xdut.outp) - v(xdut.outn)
let injected = v(xdut.loop_p) - v(xdut.loop_n)
wrdata loop.out returned injected
.endc
.end
