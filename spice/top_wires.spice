* ============================================================================
* top_wires.spice: estimated wire loads between the blocks
* ============================================================================
* Floor-plan estimates of the nets joining the leaf cells.

.subckt top_wires VSS VOUT VCM CMC PDN BOOST_N IPRE IGA ILGM IGCM VG_CM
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
.ends top_wires

* Nets inside gainstage, between the amplifiers and their networks
.subckt gain_wires VSS SUM_P SUM_N MIRROR_P MIRROR_N MIRROR_OUT
c_sum_p       SUM_P       VSS  20f
c_sum_n       SUM_N       VSS  20f
c_mirror_p    MIRROR_P    VSS  20f
c_mirror_n    MIRROR_N    VSS  20f
c_mirror_out  MIRROR_OUT  VSS  30f
.ends gain_wires
