* power.sp: channel power without the bridge, after settling
.include ../spice/huab.spice
.include bench_models.spice

.param vdd=1.8 gauge_dtemp=-0.15 imbalance=0.01

* supplies with 0 V senses in the channel leads
vdd      vdd      0        dc {vdd}  pwl(0 0 10u {vdd})
vsense_d vdd      vdd_pin  0
vbr      vbr      0        dc {vdd}  pwl(0 0 10u {vdd})
vsense_b vbr      vbr_pin  0
ibias    0        ibias    dc 10u    pwl(0 0 10u 10u)
rbias    ibias    0        10meg
cbias    ibias    0        1p

* channel, bridge with branch senses, ADC load
xdut     vdd_pin vbr_pin 0 ibias bra brb inp inn vout vcm  huab
vsense_a bra      bra_gauge  0
vsense_c brb      brb_gauge  0
xbridge  bra_gauge brb_gauge inp inn 0  bridge imbalance={imbalance}
cadc     vout     0        2p

.control
set num_threads=1
tran 5u 12m 0 20u
let p_vdd = v(vdd_pin) * i(vsense_d)
let p_vbr = v(vbr_pin) * i(vsense_b)
let p_ibias = v(ibias) * 10u
let p_balance = (v(vbr_pin) - v(bra)) * i(vsense_a) + (v(vbr_pin) - v(brb)) * i(vsense_c)
let p_bridge = v(bra) * i(vsense_a) + v(brb) * i(vsense_c)
meas tran vdd_w avg p_vdd from=10m to=12m
meas tran vbr_w avg p_vbr from=10m to=12m
meas tran ibias_w avg p_ibias from=10m to=12m
meas tran balance_w avg p_balance from=10m to=12m
meas tran bridge_w avg p_bridge from=10m to=12m
* Everything drawn from VBR but the gauges' own power is the channel's
* (balancing pair and the VG_CM replica).
let power_mw = 1e3 * (vdd_w + ibias_w + vbr_w - bridge_w)
let balance_pair_mw = 1e3 * balance_w
let bridge_power_mw = 1e3 * bridge_w
print power_mw balance_pair_mw bridge_power_mw
.endc
.end
