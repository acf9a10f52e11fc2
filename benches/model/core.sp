* core.sp: preamp and balancing pair into the gain stage
.include ../../spice/gainstage.spice
.include ../../spice/top_wires.spice
.include ../bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p
xbias    vdd vbr 0 ibias ipre iga ilgm igcm ispare vg_cm vcm bias

* core and bridge, with sense sources in the drains and a source under
* the bridge for the input common mode
xcore    vdd vbr 0 inp inn bra brb ga gb outp outn ipre  huab_core
xcwire   0 vbr inp inn bra brb ga gb outp outn           core_wires
vsense_a bra      bra_bridge  dc 0
vsense_b brb      brb_bridge  dc 0
xbridge  bra_bridge brb_bridge inp inn low  bridge imbalance={imbalance} vac=1
vlow     low    0      dc 0

* Load: the gain stage itself, networks and amplifiers as in its schematic,
* into the ADC capacitor. Its summing nodes are held by its own amplifiers, so the
* preamp sees the input resistors that it sees in the channel.
xgain    vdd 0 outp outn vcm vout iga  gainstage
cadc     vout   0      2p

* Gate servo in place of the loop: it balances the bridge at DC about
* VG_CM. Its 1 Tohm feed into 1 F freezes it at every AC frequency, and
* the gate sources ride on VBR, so every AC run below holds Vsg.
bservo_a servo_a 0     v = v(vg_cm) - v(vbr) + 1e5 * (v(inp) - v(inn))
bservo_b servo_b 0     v = v(vg_cm) - v(vbr) - 1e5 * (v(inp) - v(inn))
rservo_a servo_a hold_a 1e12
rservo_b servo_b hold_b 1e12
chold_a  hold_a 0      1
chold_b  hold_b 0      1
ega      ga_held vbr   hold_a 0  1
egb      gb_held vbr   hold_b 0  1
vga      ga     ga_held dc 0 ac 0
vgb      gb     gb_held dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* balanced operating point
op
let residual_uv = 1e6 * (v(inp) - v(inn))
let out_cm_v = (v(outp) + v(outn)) / 2
let vcm_v = v(vcm)
let vsg_a = v(vbr) - v(ga)
let vsd_a = v(vbr) - v(bra)
let id_a = i(vsense_a)
let vsg_b = v(vbr) - v(gb)
let vsd_b = v(vbr) - v(brb)
let id_b = i(vsense_b)
let input_cm_v = (v(inp) + v(inn)) / 2
print residual_uv out_cm_v vcm_v input_cm_v vsg_a vsd_a id_a vsg_b vsd_b id_b

* preamp response into the gain stage
ac dec 20 1k 100meg
let preamp = (v(outp) - v(outn)) / (v(inp) - v(inn))
let preamp_re = real(preamp)
let preamp_im = imag(preamp)
wrdata core.out preamp_re preamp_im

* Pair at 100 Hz: VBR alone with Vsg held gives each rds, and then each
* gate alone (raised 1 V, so Vsg falls) gives each gm.
alter @v.xbridge.v1[acmag] = 0
alter @v.xbridge.v4[acmag] = 0
alter @vbr[acmag] = 1
ac lin 1 100 100
let rds_a = real((1 - v(bra)) / i(vsense_a))
let rds_b = real((1 - v(brb)) / i(vsense_b))
print rds_a rds_b
alter @vbr[acmag] = 0
alter @vga[acmag] = 1
ac lin 1 100 100
let gm_a = real(-v(bra) / ac2.rds_a - i(vsense_a))
print gm_a
alter @vga[acmag] = 0
alter @vgb[acmag] = 1
ac lin 1 100 100
let gm_b = real(-v(brb) / ac2.rds_b - i(vsense_b))
print gm_b
alter @vgb[acmag] = 0

* Preamp at the carrier: its gain, then its output from VDD alone and from
* the input common mode, less what the difference at its inputs explains
alter @v.xbridge.v1[acmag] = 1
alter @v.xbridge.v4[acmag] = 1
ac lin 1 22k 22k
let carrier_gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
alter @v.xbridge.v1[acmag] = 0
alter @v.xbridge.v4[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 22k 22k
let preamp_supply = real(v(outp) - v(outn) - ac5.carrier_gain * (v(inp) - v(inn)))
print preamp_supply
alter @vdd[acmag] = 0
alter @vlow[acmag] = 1
ac lin 1 22k 22k
let preamp_cm = real((v(outp) - v(outn) - ac5.carrier_gain * (v(inp) - v(inn))) / ((v(inp) + v(inn)) / 2))
print preamp_cm

* Output common mode with VDD and VBR rippled together, which loopgm's
* inputs carry in the channel
alter @vlow[acmag] = 0
alter @vdd[acmag] = 1
alter @vbr[acmag] = 1
ac lin 1 22k 22k
let out_cm_ripple = (v(outp) + v(outn)) / 2
let out_cm_ripple_mag = mag(out_cm_ripple)
let out_cm_ripple_deg = 180 / pi * ph(out_cm_ripple)
print out_cm_ripple_mag out_cm_ripple_deg
.endc
.end
