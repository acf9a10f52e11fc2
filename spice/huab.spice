* ============================================================================
* huab.spice: HUAB readout channel, top level
* ============================================================================
.include gainstage.spice
.include top_wires.spice

.subckt huab VDD VBR VSS IBIAS BRA BRB INP INN VOUT VCM
xcore  VDD VBR VSS INP INN BRA BRB GA GB OUTP OUTN ipre   huab_core
xgain  VDD VSS OUTP OUTN VCM VOUT iga                     gainstage
xloop  VDD VSS OUTP OUTN GA GB cmc pdn boost_n ilgm       loopgm
xcm    VDD VSS GA GB vg_cm cmc pdn boost_n igcm           gatecm
xbias  VDD VBR VSS IBIAS ipre iga ilgm igcm ispare vg_cm VCM bias
xcwire VSS VBR INP INN BRA BRB GA GB OUTP OUTN            core_wires
xwire  VSS VBR VOUT VCM cmc pdn boost_n ipre iga ilgm igcm vg_cm GA GB top_wires
.ends huab
