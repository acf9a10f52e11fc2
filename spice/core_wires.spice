* ============================================================================
* core_wires.spice: estimated wire loads inside the core schematic
* ============================================================================
* Floor-plan estimates. The configuration includes this file only while the
* core is simulated from its schematic, since the drawn core brings its own.

.subckt core_wires VSS VBR INP INN BRA BRB GA GB OUTP OUTN
c_inp   INP   VSS  60f
c_inn   INN   VSS  60f
c_bra   BRA   VSS  250f
c_brb   BRB   VSS  250f
c_ga    GA    VBR  80f
c_gb    GB    VBR  80f
c_outp  OUTP  VSS  60f
c_outn  OUTN  VSS  60f
.ends core_wires
