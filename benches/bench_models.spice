* ============================================================================
* bench_models.spice: gauge bridge shared by the testbenches
* ============================================================================
* Ideal gauges held at 300 K through dtemp. R1 carries the imbalance. The
* carrier sources sit in series with R1 and R4 and move INP up and INN
* down, so v(INP) - v(INN) equals vac (AC) or vsin (transient peak).

.subckt bridge BRA BRB INP INN VSS imbalance=0.01 vac=0 vsin=0
r1    BRA    r1_low  {1k*(1+imbalance)}  dtemp={gauge_dtemp}
v1    INP    r1_low  dc 0 ac {vac}       sin(0 {vsin} 22k)
r3    INP    VSS     1k                  dtemp={gauge_dtemp}
r2    BRB    INN     1k                  dtemp={gauge_dtemp}
r4    INN    r4_low  1k                  dtemp={gauge_dtemp}
v4    r4_low VSS     dc 0 ac {vac} 180   sin(0 {-vsin} 22k)
.ends bridge
