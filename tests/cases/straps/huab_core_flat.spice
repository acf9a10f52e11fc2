* Two-finger balancing pair with known strap resistances

.subckt huab_core_flat VDD VBR VSS BRA BRB GA GB
X1 BRA.t1 GA.t1 VBR.t1 VBR.t9 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1
+ w=50 l=0.15
X2 VBR.t2 GA.t2 BRA.t2 VBR.t9 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=50 l=0.15
X3 BRB.t1 GB.t1 VBR.t11 VBR.t9 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=50 l=0.15
X4 BRB.t2 GB.t2 VBR.t12 VBR.t9 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=50 l=0.15
X5 GA.t3 VBR.t3 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X6 GB.t3 VBR.t13 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X7 VBR.t20 VBR.t21 VBR.t22 VBR.t9 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=50 l=0.15
R1 VBR VBR.n1 1.0
R2 VBR.n1 VBR.n2 0.2
R3 VBR.n2 VBR.t1 0.6
R4 VBR.n2 VBR.t2 1.0
R5 VBR.n1 VBR.t3 5.0
R6 VBR VBR.n11 1.0
R7 VBR.n11 VBR.n12 0.3
R8 VBR.n12 VBR.t11 0.8
R9 VBR.n12 VBR.t12 1.2
R10 VBR.n11 VBR.t13 5.0
R11 BRA BRA.n2 0.5
R12 BRA.n2 BRA.n1 0.25
R13 BRA.n1 BRA.t1 1.0
R14 BRA.n1 BRA.t2 3.0
R15 BRB BRB.n2 0.4
R16 BRB.n2 BRB.n1 0.1
R17 BRB.n1 BRB.t1 1.0
R18 BRB.n1 BRB.t2 1.0
R19 GA GA.t1 1.0
R20 GB GB.t1 1.0
.ends
