* ============================================================================
* bench_models.spice: gauge bridge shared by the testbenches
* ============================================================================
* Ideal gauges held at 300 K through dtemp. R1 carries the imbalance. The
* carrier sources sit in series with R1 and R4 and move INP up and INN
* down, so v(INP) - v(INN) equals vac (AC) or vsin (transient peak).
*
* The carrier starts at carrier_from. A burst adds vburst of carrier from
* burst_from to burst_to, as two delayed sines that cancel after burst_to.
* Every time must be a whole number of carrier periods, so that each step
* in amplitude falls on a zero crossing.

.subckt bridge BRA BRB INP INN VSS imbalance=0.01 vac=0 vsin=0 carrier_from=0
+ vburst=0 burst_from=0 burst_to=0
r1    BRA     r1_low   {1k*(1+imbalance)}  dtemp={gauge_dtemp}
v1    INP     r1_on    dc 0 ac {vac}       sin(0 {vsin} 22k {carrier_from})
v1on  r1_on   r1_off   sin(0 {vburst}  22k {burst_from})
v1off r1_off  r1_low   sin(0 {-vburst} 22k {burst_to})
r3    INP     VSS      1k                  dtemp={gauge_dtemp}
r2    BRB     INN      1k                  dtemp={gauge_dtemp}
r4    INN     r4_low   1k                  dtemp={gauge_dtemp}
v4    r4_low  r4_on    dc 0 ac {vac} 180   sin(0 {-vsin} 22k {carrier_from})
v4on  r4_on   r4_off   sin(0 {-vburst} 22k {burst_from})
v4off r4_off  VSS      sin(0 {vburst}  22k {burst_to})
.ends bridge
