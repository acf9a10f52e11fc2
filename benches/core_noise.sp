* core_noise.sp: input-referred noise of the core at 22 kHz
.include ../spice/huab_core.spice
.include bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* supplies and tail bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ipre     ipre   0      dc 5u
rpre     ipre   0      10meg
cpre     ipre   0      1p

* core, bridge and gain stage input resistors at the amplifier's virtual
* ground
xcore    vdd vbr 0 inp inn bra brb ga gb outp outn ipre  huab_core
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vac=1
vsum     sum    0      dc 0.9
xrin_p   sum outp 0  sky130_fd_pr__res_high_po w=0.35 l=150
xrin_n   sum outn 0  sky130_fd_pr__res_high_po w=0.35 l=150

* Gate servo in place of loopgm: it nulls the preamp output at DC about a
* VG_CM replica. Its 1 Tohm feeds and the 20.2 pF MIMs put its pole near
* 8 mHz, so the gates are held by their MIMs alone at the carrier.
xreplica vg_cm vg_cm vbr vbr  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+        ad=0.145 as=0.145 pd=2.58 ps=2.58
ireplica vg_cm  0      dc 9u
bservo_a servo_a 0     v = v(vg_cm) + 1000 * (v(outp) - v(outn))
bservo_b servo_b 0     v = v(vg_cm) - 1000 * (v(outp) - v(outn))
rservo_a servo_a ga    1e12 noisy=0
rservo_b servo_b gb    1e12 noisy=0

.control
set num_threads=1
op
let residual_uv = 1e6 * (v(inp) - v(inn))
let gate_a_v = v(ga)
let gate_b_v = v(gb)
print residual_uv gate_a_v gate_b_v
* The preamp output's noise in the 1 kHz band, divided by the core's own
* gain at the carrier, is the band's rms density at the bridge.
noise v(outp, outn) v.xbridge.v1 lin 21 21.5k 22.5k
ac lin 1 22k 22k
let core_gain_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
let core_gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let vn_nv = 1e9 * noise2.onoise_total / sqrt(1000) / core_gain
print core_gain_db vn_nv
.endc
.end
