* gates.sp: loop transconductor into the gate capacitors of the core
.include ../../spice/top_wires.spice
.include ../bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01 out_cm=0.56 cm_ripple_mag=0 cm_ripple_deg=0
.csparam cm_ripple_mag = {cm_ripple_mag}
.csparam cm_ripple_deg = {cm_ripple_deg}

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p
xbias    vdd vbr 0 ibias ipre iga ilgm_in igcm ispare vg_cm vcm bias
vilgm    ilgm_in ilgm  dc 0

* core and bridge
xcore    vdd vbr 0 inp inn bra brb ga gb outp outn ipre  huab_core
xcwire   0 vbr inp inn bra brb ga gb outp outn           core_wires
xbridge  bra brb inp inn 0  bridge imbalance={imbalance}

* Servo in place of the preamp: it drives loopgm's inputs about the
* preamp's own output common mode so that the loop balances the bridge
* at DC, and is frozen at every AC frequency like the core bench's.
bservo   servo  0      v = 1e5 * (v(inp) - v(inn))
rservo   servo  hold   1e12
chold    hold   0      1
vcm_in   cm_in  0      dc {out_cm}
einp     in_p   cm_in  hold 0  0.5
einn     in_n   cm_in  hold 0  -0.5
vinj_p   loop_p in_p   dc 0 ac 0
vinj_n   loop_n in_n   dc 0 ac 0 180

* loopgm and gatecm on the gates, loopgm's outputs through sense sources
xloop    vdd 0 loop_p loop_n ga_out gb_out cmc pdn boost_n ilgm  loopgm
vsa      ga_out ga     dc 0
vsb      gb_out gb     dc 0
xcm      vdd 0 ga gb vg_cm cmc pdn boost_n igcm  gatecm
icm_a    0      ga     dc 0 ac 0
icm_b    0      gb     dc 0 ac 0

* The channel's estimated wire loads, VOUT's on VSS since there is no
* gain stage. The bias nets' loads move the gates' quadrature ripple.
xwire    0 vbr 0 vcm cmc pdn boost_n ipre iga ilgm igcm vg_cm ga gb  top_wires

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let residual_uv = 1e6 * (v(inp) - v(inn))
let gate_a_v = v(ga)
let gate_b_v = v(gb)
let vg_cm_v = v(vg_cm)
let cmc_v = v(cmc)
let pdn_v = v(pdn)
let boost_n_v = v(boost_n)
let loopgm_bias_a = i(vilgm)
print residual_uv gate_a_v gate_b_v vg_cm_v cmc_v pdn_v boost_n_v loopgm_bias_a

* Differential injection at 100 Hz, near the loop's crossover: loopgm's
* current into gate A per volt of input, and the capacitance it charges
alter @vinj_p[acmag] = 0.5
alter @vinj_n[acmag] = 0.5
ac lin 1 100 100
let injected = v(loop_p) - v(loop_n)
let gate_gm = real(i(vsa) / injected)
let gate_cap = imag(i(vsa) / v(ga)) / (2 * pi * 100)
print gate_gm gate_cap
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0

* VDD and VBR rippled together, loopgm's inputs with the preamp's output
* common mode from the core bench: the share of the ripple that reaches
* each Vsg, in phase and in quadrature
alter @vdd[acmag] = 1
alter @vbr[acmag] = 1
alter @vcm_in[acmag] = cm_ripple_mag
alter @vcm_in[acphase] = cm_ripple_deg
ac lin 1 22k 22k
let gate_share_a = real(v(vbr) - v(ga))
let gate_share_b = real(v(vbr) - v(gb))
let gate_quadrature_a = imag(v(vbr) - v(ga))
let gate_quadrature_b = imag(v(vbr) - v(gb))
print gate_share_a gate_share_b gate_quadrature_a gate_quadrature_b
alter @vdd[acmag] = 0
alter @vbr[acmag] = 0
alter @vcm_in[acmag] = 0

* Equal currents into both gates at 10 Hz: gatecm's conductance on the
* gates' common mode
alter @icm_a[acmag] = 1
alter @icm_b[acmag] = 1
ac lin 1 10 10
let gate_cm_gm = real(1 / v(ga))
print gate_cm_gm
.endc
.end
