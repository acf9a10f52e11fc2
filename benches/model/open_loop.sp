* open_loop.sp: preamp, gain stage and balancing pair with the gates held
.include ../../spice/huab.spice
.include ../bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p

* Channel with the balance loop opened at the gates. The gates are held at
* VG_CM through sense sources, so the balanced bridge sets the preamp's
* input common mode, and every block keeps its own load.
xcore    vdd vbr 0 inp inn bra brb ga gb outp outn ipre     huab_core
xgain    vdd 0 outp outn vcm vout iga                       gainstage
xloop    vdd 0 outp outn ga gb cmc pdn boost_n ilgm         loopgm
xcm      vdd 0 ga gb vg_cm cmc pdn boost_n igcm             gatecm
xbias    vdd vbr 0 ibias ipre iga ilgm igcm ispare vg_cm vcm bias
xcwire   0 vbr inp inn bra brb ga gb outp outn              core_wires
xwire    0 vout vcm cmc pdn boost_n ipre iga ilgm igcm vg_cm top_wires
ega      ga_held  0       vg_cm  0  1
egb      gb_held  0       vg_cm  0  1
vsa      ga       ga_held dc 0 ac 0
vsb      gb       gb_held dc 0 ac 0

* balanced bridge through drain sense sources, and ADC load
vsense_a bra      bra_bridge  dc 0
vsense_b brb      brb_bridge  dc 0
ipull_a  bra      0           dc 0
ipull_b  brb      0           dc 0
xbridge  bra_bridge brb_bridge inp inn 0  bridge imbalance=0 vac=1
cadc     vout   0      2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let vcm_v = v(vcm)
let vout_v = v(vout)
let out_cm_v = (v(outp) + v(outn)) / 2
print vcm_v vout_v out_cm_v

* Output limits with the input overdriven both ways. v1 moves INP by half
* its value.
foreach step -0.06 0.06
  alter @v.xbridge.v1[dc] = $step
  op
  let vout_limit = v(vout)
  print vout_limit
end
alter @v.xbridge.v1[dc] = 0

* Balancing pair conductance at three gate steps, the gates moved apart,
* and again with 0.4 mA more drawn from each drain to move Vsd alone
foreach pull 0 0.4m
  alter @ipull_a[dc] = $pull
  alter @ipull_b[dc] = $pull
  foreach step -0.1 0 0.1
    alter @vsa[dc] = $step
    alter @vsb[dc] = -$step
    op
    let vsg_a = v(vbr) - v(ga)
    let vsd_a = v(vbr) - v(bra)
    let id_a = i(vsense_a) + $pull
    let vsg_b = v(vbr) - v(gb)
    let vsd_b = v(vbr) - v(brb)
    let id_b = i(vsense_b) + $pull
    print vsg_a vsd_a id_a vsg_b vsd_b id_b
  end
end
alter @ipull_a[dc] = 0
alter @ipull_b[dc] = 0
alter @vsa[dc] = 0
alter @vsb[dc] = 0

* preamp and gain stage responses
ac dec 20 1k 100meg
let preamp = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_stage = v(vout) / (v(outp) - v(outn))
let preamp_re = real(preamp)
let preamp_im = imag(preamp)
let gain_stage_re = real(gain_stage)
let gain_stage_im = imag(gain_stage)
wrdata open_loop.out preamp_re preamp_im gain_stage_re gain_stage_im

* Gate capacitance at 1 kHz, where the loop integrates
alter @v.xbridge.v1[acmag] = 0
alter @v.xbridge.v4[acmag] = 0
alter @vsa[acmag] = 1
ac lin 1 1k 1k
let gate_cap = imag(i(vsa)) / (2 * pi * 1k)
print gate_cap
.endc
.end
