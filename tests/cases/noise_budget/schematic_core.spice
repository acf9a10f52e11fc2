.subckt huab_core VDD VBR VSS INP INN BRA BRB GA GB OUTP OUTN IBN
xpre VDD VSS INP INN OUTP OUTN IBN preamp
xbal VBR GA GB BRA BRB balpair
.ends huab_core
