* gain_stage.sp: gain stage alone, driven differentially into the ADC load
.include ../../spice/gainstage.spice
.include ../../spice/top_wires.spice
.include ../bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 out_cm=0.56

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p
xbias    vdd vbr 0 ibias ipre iga ilgm igcm ispare vg_cm vcm bias

* Ideal differential drive at the preamp's own output common mode
vcm_in   cm_in  0      dc {out_cm}
vdiff    diff   0      dc 0 ac 1
einp     outp   cm_in  diff 0  0.5
einn     outn   cm_in  diff 0  -0.5
xgain    vdd 0 outp outn vcm vout iga  gainstage
cadc     vout   0      2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vcm_v = v(vcm)
print vcm_v

* output limits with the input overdriven both ways
foreach step -0.06 0.06
  alter vdiff dc = $step
  op
  let vout_limit = v(vout)
  print vout_limit
end
alter vdiff dc = 0

ac dec 20 1k 100meg
let gain_stage = (v(vout) - v(vcm)) / (v(outp) - v(outn))
let gain_stage_re = real(gain_stage)
let gain_stage_im = imag(gain_stage)
wrdata gain_stage.out gain_stage_re gain_stage_im

* VDD and VBR rippled together with the inputs held, as VOUT sees them
alter @vdiff[acmag] = 0
alter @vdd[acmag] = 1
alter @vbr[acmag] = 1
ac lin 1 22k 22k
let supply_re = real(v(vout))
let supply_im = imag(v(vout))
print supply_re supply_im
.endc
.end
