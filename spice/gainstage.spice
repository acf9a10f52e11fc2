* ============================================================================
* gainstage.spice: Miller amplifier in its difference network
* ============================================================================
* The amplifier and its network are separate cells so that a testbench can
* open the loop at the amplifier output.

.subckt gainstage VDD VSS OUTP OUTN VCM VOUT IBN
xnet  OUTP OUTN VCM VOUT sum_p sum_n VSS  gainfb
xamp  VDD VSS sum_p sum_n VOUT IBN     gainamp
.ends gainstage
