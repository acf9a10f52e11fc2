* psr_bridge_curve.sp: plain bridge supply feedthrough against frequency
.include ../bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* The bridge is fed straight from VBR, with no channel.
vbr      vbr    0      dc {vdd} ac 1
xbridge  vbr vbr inp inn 0  bridge imbalance={imbalance}
rload_p  inp    0      1g
rload_n  inn    0      1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 10meg
let psr_db = db(v(inp) - v(inn))
wrdata psr_bridge_curve.out psr_db
.endc
.end
