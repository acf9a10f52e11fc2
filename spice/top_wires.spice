* ============================================================================
* top_wires.spice: estimated wire loads between the blocks
* ============================================================================
* Floor-plan estimates of the nets joining the leaf cells.

.subckt top_wires VSS VBR VOUT VCM CMC PDN BOOST_N IPRE IGA ILGM IGCM VG_CM GA GB
c_vout   VOUT     VSS  150f
c_vcm    VCM      VSS  150f
c_cmc    CMC      VSS  30f
c_pdn    PDN      VSS  30f
c_boost  BOOST_N  VSS  30f
c_ipre   IPRE     VSS  80f
c_iga    IGA      VSS  80f
c_ilgm   ILGM     VSS  80f
c_igcm   IGCM     VSS  80f
c_vgcm   VG_CM    VSS  50f

* Gate routes, 350 um each of 1 um metal3 from the core's spines to
* loopgm and gatecm, over a 4 um metal2 VBR shield with metal3 VBR guards
* 1 um away. The shield takes 86 aF/um^2 and 2 x 70 aF/um of fringe, the
* guards about 2 x 30 aF/um, and what reaches the substrate past the
* shield's edges is under 5 aF/um (Magic's sky130A coupling rules).
c_ga_vbr GA       VBR  100f
c_ga_vss GA       VSS  2f
c_gb_vbr GB       VBR  100f
c_gb_vss GB       VSS  2f
.ends top_wires

* Nets inside gainstage, between the amplifiers and their networks
.subckt gain_wires VSS SUM_P SUM_N MIRROR_P MIRROR_N MIRROR_OUT
c_sum_p       SUM_P       VSS  20f
c_sum_n       SUM_N       VSS  20f
c_mirror_p    MIRROR_P    VSS  20f
c_mirror_n    MIRROR_N    VSS  20f
c_mirror_out  MIRROR_OUT  VSS  30f
.ends gain_wires
