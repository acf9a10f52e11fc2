* ============================================================================
* core_wires_drawn.spice: no estimates beside the extracted core
* ============================================================================
* The extracted core carries its own wiring capacitance.

.subckt core_wires VSS VBR INP INN BRA BRB GA GB OUTP OUTN
.ends core_wires
