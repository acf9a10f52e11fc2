* stability.sp: Tian probes in the gain stage and gate common-mode loops
.include ../spice/huab.spice
.include bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* Channel with a Tian probe at the gainamp output (the feedback network and
* the ADC load on the probe side), one at the mirror network's amplifier
* output and one on CMC (loopgm on the probe side).
.subckt huab_probed VDD VBR VSS IBIAS BRA BRB INP INN VOUT VCM
xcore    VDD VBR VSS INP INN BRA BRB GA GB OUTP OUTN ipre   huab_core
xnet     OUTP OUTN VCM VOUT sum_p sum_n VSS                 gainfb
xamp     VDD VSS sum_p sum_n amp_out iga                    gainamp
vprobe_g VOUT amp_out dc 0 ac 0
iprobe_g 0 VOUT dc 0 ac 0
xnetm    OUTN OUTP VCM mirror_out mirror_p mirror_n VSS     gainfb
xampm    VDD VSS mirror_p mirror_n mirror_amp iga           gainreplica
vprobe_m mirror_out mirror_amp dc 0 ac 0
iprobe_m 0 mirror_out dc 0 ac 0
xgwire   VSS sum_p sum_n mirror_p mirror_n mirror_out       gain_wires
xloop    VDD VSS OUTP OUTN GA GB cmc pdn boost_n ilgm       loopgm
xcm      VDD VSS GA GB vg_cm cmc_drive pdn boost_n igcm     gatecm
vprobe_c cmc cmc_drive dc 0 ac 0
iprobe_c 0 cmc dc 0 ac 0
xbias    VDD VBR VSS IBIAS ipre iga ilgm igcm ispare vg_cm VCM bias
xcwire   VSS VBR INP INN BRA BRB GA GB OUTP OUTN            core_wires
xwire    VSS VBR VOUT VCM cmc pdn boost_n ipre iga ilgm igcm vg_cm GA GB top_wires
.ends huab_probed

* supplies and bias
vdd      vdd    0      dc {vdd}
vbr      vbr    0      dc {vdd}
ibias    0      ibias  dc 10u
rbias    ibias  0      10meg
cbias    ibias  0      1p

* channel, bridge and ADC load
xdut     vdd vbr 0 ibias bra brb inp inn vout vcm  huab_probed
xbridge  bra brb inp inn 0  bridge imbalance={imbalance}
cadc     vout   0      2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each imbalance is a new operating point: balanced, then +1% and -1%,
* since the common-mode sense gain changes with the gate spread.
foreach setting 0 0.01 -0.01
  alterparam imbalance = $setting
  reset
  op
  let gate_spread_mv = 1e3 * (v(xdut.ga) - v(xdut.gb))
  let residual_uv = 1e6 * (v(inp) - v(inn))
  print gate_spread_mv residual_uv

  alter @v.xdut.vprobe_g[acmag] = 1
  ac dec 20 1 1g
  let v1 = v(vout)
  let i1 = i(v.xdut.vprobe_g)
  wrdata gain_run1_$setting v1 i1
  alter @v.xdut.vprobe_g[acmag] = 0
  alter @i.xdut.iprobe_g[acmag] = 1
  ac dec 20 1 1g
  let v2 = v(vout)
  let i2 = i(v.xdut.vprobe_g)
  wrdata gain_run2_$setting v2 i2
  alter @i.xdut.iprobe_g[acmag] = 0

  alter @v.xdut.vprobe_m[acmag] = 1
  ac dec 20 1 1g
  let v1 = v(xdut.mirror_out)
  let i1 = i(v.xdut.vprobe_m)
  wrdata mirror_run1_$setting v1 i1
  alter @v.xdut.vprobe_m[acmag] = 0
  alter @i.xdut.iprobe_m[acmag] = 1
  ac dec 20 1 1g
  let v2 = v(xdut.mirror_out)
  let i2 = i(v.xdut.vprobe_m)
  wrdata mirror_run2_$setting v2 i2
  alter @i.xdut.iprobe_m[acmag] = 0

  alter @v.xdut.vprobe_c[acmag] = 1
  ac dec 20 0.01 100meg
  let v1 = v(xdut.cmc)
  let i1 = i(v.xdut.vprobe_c)
  wrdata cm_run1_$setting v1 i1
  alter @v.xdut.vprobe_c[acmag] = 0
  alter @i.xdut.iprobe_c[acmag] = 1
  ac dec 20 0.01 100meg
  let v2 = v(xdut.cmc)
  let i2 = i(v.xdut.vprobe_c)
  wrdata cm_run2_$setting v2 i2
  alter @i.xdut.iprobe_c[acmag] = 0
end
.endc
.end
