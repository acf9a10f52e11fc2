* bias_loops.sp: Tian probes in the bias core and VG_CM replica loops
.include ../spice/huab.spice
.include bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* Channel with the bias cell's loop fixture in place of bias. Each probe
* sits in a cut between a loop's gate bus (SENSE) and the node that sets it
* (CORE_DRIVE, or VG_CM for the triode replica), so the gates stay on the
* probe side.
.subckt huab_bias_probed VDD VBR VSS IBIAS BRA BRB INP INN VOUT VCM
xcore    VDD VBR VSS INP INN BRA BRB GA GB OUTP OUTN ipre   huab_core
xgain    VDD VSS OUTP OUTN VCM VOUT iga                     gainstage
xloop    VDD VSS OUTP OUTN GA GB cmc pdn boost_n ilgm       loopgm
xcm      VDD VSS GA GB vg_cm cmc pdn boost_n igcm           gatecm
xbias    VDD VBR VSS IBIAS ipre iga ilgm igcm ispare vg_cm VCM
+        core_drive core_sense replica_sense                bias_loops
vprobe_k core_sense    core_drive    dc 0 ac 0
iprobe_k 0             core_sense    dc 0 ac 0
vprobe_r replica_sense vg_cm         dc 0 ac 0
iprobe_r 0             replica_sense dc 0 ac 0
xcwire   VSS VBR INP INN BRA BRB GA GB OUTP OUTN            core_wires
xwire    VSS VBR VOUT VCM cmc pdn boost_n ipre iga ilgm igcm vg_cm GA GB top_wires
.ends huab_bias_probed

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p

* channel, bridge and ADC load
xdut     vdd vbr 0 ibias bra brb inp inn vout vcm  huab_bias_probed
xbridge  bra brb inp inn 0  bridge imbalance={imbalance}
cadc     vout   0      2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let core_gate_v = v(xdut.core_sense)
let replica_gate_v = v(xdut.replica_sense)
let vg_cm_v = v(xdut.vg_cm)
let residual_uv = 1e6 * (v(inp) - v(inn))
print core_gate_v replica_gate_v vg_cm_v residual_uv

* core loop
alter @v.xdut.vprobe_k[acmag] = 1
ac dec 20 1 10g
let v1 = v(xdut.core_sense)
let i1 = i(v.xdut.vprobe_k)
wrdata core_run1 v1 i1
alter @v.xdut.vprobe_k[acmag] = 0
alter @i.xdut.iprobe_k[acmag] = 1
ac dec 20 1 10g
let v2 = v(xdut.core_sense)
let i2 = i(v.xdut.vprobe_k)
wrdata core_run2 v2 i2
alter @i.xdut.iprobe_k[acmag] = 0

* VG_CM replica loop
alter @v.xdut.vprobe_r[acmag] = 1
ac dec 20 1 10g
let v1 = v(xdut.replica_sense)
let i1 = i(v.xdut.vprobe_r)
wrdata replica_run1 v1 i1
alter @v.xdut.vprobe_r[acmag] = 0
alter @i.xdut.iprobe_r[acmag] = 1
ac dec 20 1 10g
let v2 = v(xdut.replica_sense)
let i2 = i(v.xdut.vprobe_r)
wrdata replica_run2 v2 i2
alter @i.xdut.iprobe_r[acmag] = 0
.endc
.end
