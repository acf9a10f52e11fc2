* psr.sp: supply rejection at 22 kHz, input-referred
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
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vac=1
cadc     vout   0      2p

.control
set num_threads=1
op
let residual_uv = 1e6 * (v(inp) - v(inn))
let loopgm_input_mv = 1e3 * (v(xdut.outp) - v(xdut.outn))
print residual_uv loopgm_input_mv

* signal path
ac lin 1 22k 22k
let gain_db = vdb(vout) - db(v(inp) - v(inn))
print gain_db

* VDD alone, then VBR alone. Each ac recomputes the operating point, the
* longest step of a run, so the two together are taken as their sum.
alter @v.xbridge.v1[acmag] = 0
alter @v.xbridge.v4[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 22k 22k
let psr_vdd_db = vdb(vout) - ac1.gain_db
alter @vdd[acmag] = 0
alter @vbr[acmag] = 1
ac lin 1 22k 22k
let psr_vbr_db = vdb(vout) - ac1.gain_db
let psr_db = db(ac2.v(vout) + v(vout)) - ac1.gain_db

* 50 fF more from GA to VSS, then from both gates, both supplies rippled
alter @vdd[acmag] = 1
let cga = @c.xdut.xwire.c_ga_vss[capacitance]
alter @c.xdut.xwire.c_ga_vss[capacitance] = cga + 50f
ac lin 1 22k 22k
let psr_gate_a_db = vdb(vout) - ac1.gain_db
let cgb = @c.xdut.xwire.c_gb_vss[capacitance]
alter @c.xdut.xwire.c_gb_vss[capacitance] = cgb + 50f
ac lin 1 22k 22k
let psr_gates_db = vdb(vout) - ac1.gain_db
let gate_loads_ff = 1e15 * (@c.xdut.xwire.c_ga_vss[capacitance] + @c.xdut.xwire.c_gb_vss[capacitance])

setplot ac2
print psr_vdd_db
setplot ac3
print psr_vbr_db psr_db
setplot ac4
print psr_gate_a_db
setplot ac5
print psr_gates_db gate_loads_ff
.endc
.end
