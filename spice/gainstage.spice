* ============================================================================
* gainstage.spice: Miller amplifier in its difference network
* ============================================================================
* The amplifier and its network are separate cells so that a testbench can
* open the loop at the amplifier output.

.subckt gainstage VDD VSS OUTP OUTN VCM VOUT IBN
xnet    OUTP OUTN VCM VOUT sum_p sum_n VSS                gainfb
xamp    VDD VSS sum_p sum_n VOUT IBN                      gainamp

* Mirror network with OUTP and OUTN swapped. Its output is not used. It
* gives OUTP the input resistor into a virtual ground that OUTN sees, so
* the preamp outputs are loaded alike and carry no carrier common mode.
xnetm   OUTN OUTP VCM mirror_out mirror_p mirror_n VSS    gainfb
xampm   VDD VSS mirror_p mirror_n mirror_out IBN          gainreplica
xwire   VSS sum_p sum_n mirror_p mirror_n mirror_out      gain_wires
.ends gainstage
