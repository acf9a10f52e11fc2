* core_noise.sp: input-referred noise of the core at 22 kHz
.include ../spice/huab_core.spice
.include bench_models.spice

* ----------------------------------------------------------------------------
* Gain stage input network
* ----------------------------------------------------------------------------
* Values of gainfb as the core's outputs see it. gainstage holds gainfb
* twice, the second copy with OUTP and OUTN swapped. Each side of gainfb is
* one kind of res_high_po, so lengths are in microns at that width.

* width of the gainfb resistors (um)
.param fb_width=0.35
* OUTP to SP and OUTN to SN, one unit (um)
.param fb_input_length=150
* SP to VCM, 26 units in series and two in parallel (um)
.param fb_feedback_length=3975
* VCM of the bias block at tt (V)
.param fb_vcm=0.87

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
* The bias block's constant-gm core sets IPRE as a PTAT voltage over R3, so
* the fixture drives a kit resistor of R3's size from a PTAT source.

* PTAT voltage at 300.15 K, IPRE of the bias block at tt times R3 (V)
.param tail_ptat=0.1354
* width of R3 (um)
.param tail_res_width=1.41
* length of R3 (um)
.param tail_res_length=116

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* supplies and tail bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
vibn     ibn    ipre   dc 0
cpre     ipre   0      1p
bptat    ptat   0      v = {tail_ptat} * (temper + 273.15) / 300.15
xrtail   ptat   rtail  0  sky130_fd_pr__res_high_po w={tail_res_width} l={tail_res_length}
vrtail   rtail  0      dc 0
fpre     ipre   0      vrtail 1

* core and bridge
xcore    vdd vbr 0 inp inn bra brb ga gb outp outn ibn  huab_core
xbridge  bra brb inp inn 0  bridge imbalance={imbalance} vac=1

* Gain stage input networks. Each amplifier's virtual short is an ideal
* copy of its SP on its SN, so each output sees one input resistor into a
* node that follows the other output, as in the channel.
xfb_in_p sp     outp   0  sky130_fd_pr__res_high_po w={fb_width} l={fb_input_length}
xfb_in_n sn     outn   0  sky130_fd_pr__res_high_po w={fb_width} l={fb_input_length}
xfb_p    vcm    sp     0  sky130_fd_pr__res_high_po w={fb_width} l={fb_feedback_length}
esum     sn     0      sp 0  1
xfm_in_p sp_m   outn   0  sky130_fd_pr__res_high_po w={fb_width} l={fb_input_length}
xfm_in_n sn_m   outp   0  sky130_fd_pr__res_high_po w={fb_width} l={fb_input_length}
xfm_p    vcm    sp_m   0  sky130_fd_pr__res_high_po w={fb_width} l={fb_feedback_length}
esum_m   sn_m   0      sp_m 0  1
vcm      vcm    0      dc {fb_vcm}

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

* Operating point against the channel. VDD feeds only the bias diode and
* the tail, so the pair current is the supply current less the diode's.
let preamp_cm_v = (v(outp) + v(outn)) / 2
let preamp_pair_ua = -1e6 * (i(vdd) + i(vibn))
let preamp_tail_v = v(vdd) - v(xcore.xpre.tail)
print preamp_cm_v preamp_pair_ua preamp_tail_v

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
