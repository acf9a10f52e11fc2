* ============================================================================
* core_wires.spice: estimated wire loads of the core schematic
* ============================================================================
* Floor-plan estimates, dropped once the core is drawn and extracted.

.subckt core_wires VSS VBR INP INN BRA BRB GA GB OUTP OUTN
c_inp   INP  VSS  60f
c_inn   INN  VSS  60f
c_bra   BRA  VSS  250f
c_brb   BRB  VSS  250f
c_ga    GA   VBR  80f
c_gb    GB   VBR  80f
c_outp  OUTP VSS  60f
c_outn  OUTN VSS  60f
.ends core_wires
