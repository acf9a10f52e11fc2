* run at slow_cold, 1.62 V, -20 C
.param MC_MM_SWITCH=1
.option seed=1
.temp -20
.param vdd=1.62 gauge_dtemp=-0.15 imbalance=0.01
.param imbalance=0.01
.param MC_MM_SWITCH=1
.end
