* huab_core, extracted by Magic
.subckt huab_core VDD VBR VSS INP INN BRA BRB GA GB OUTP OUTN IBN
X1 OUTN INP xpre_tail xpre_tail sky130_fd_pr__pfet_01v8_lvt ad=10 pd=70 as=10 ps=70 w=69.5 l=2
X2 xpre_tail IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X3 OUTP net_a VSS sky130_fd_pr__res_high_po_2p85 l=29.25
X4 BRA GA VBR VBR sky130_fd_pr__pfet_01v8 ad=15.5 pd=100.62 as=8.25 ps=50.33 w=50 l=0.15
X5 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=29.25
X6 GA VBR sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 BRA BRB 1.9822e-13
.ends
