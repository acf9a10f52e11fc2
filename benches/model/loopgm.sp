* loopgm.sp: loop transconductor transfer, range and output conductance
.include ../bench_models.spice

.param vdd=1.8 out_cm=0.56 vg_cm=0.79 cmc=1.2 pdn=0 boost_n=1.8 ibn=10n

* Inputs, gates and the gatecm controls held at the operating point of
* the gates bench, and the inputs at the core bench's output common mode.
* The bias lead draws the current that the bias block gives loopgm there.
vdd      vdd    0      dc {vdd}
vcm_in   cm_in  0      dc {out_cm}
vdiff    diff   0      dc 0
einp     inp    cm_in  diff 0  0.5
einn     inn    cm_in  diff 0  -0.5
vga      ga     0      dc {vg_cm}
vgb      gb     0      dc {vg_cm}
vcmc     cmc    0      dc {cmc}
vpdn     pdn    0      dc {pdn}
vboost   boost_n 0     dc {boost_n}
ibn      ibn    0      dc {ibn}
xloop    vdd 0 inp inn ga gb cmc pdn boost_n ibn             loopgm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* currents into the gates against the differential input
dc vdiff -0.3 0.3 0.002
let gate_a = i(vga)
let gate_b = i(vgb)
wrdata loopgm_transfer.out gate_a gate_b

* Gate A's range, driven up and then down, and its output conductance
alter vdiff dc = 0.3
dc vga 0 2 0.01
let gate_a = i(vga)
wrdata loopgm_up.out gate_a
alter vdiff dc = -0.3
dc vga 0 2 0.01
let gate_a = i(vga)
wrdata loopgm_down.out gate_a
alter vdiff dc = 0
dc vga 0 2 0.01
let gate_a = i(vga)
wrdata loopgm_hold.out gate_a
.endc
.end
