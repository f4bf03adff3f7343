* ------------------------------------------------------------------------------
* mpv_array_extracted.spice  flat two-cell array in extracted style
* ------------------------------------------------------------------------------
.subckt gwarm_array WL BL BLB VDD VSS
X0 VSS xcell_14_15_qb xcell_14_15_q VSS sg13_lv_nmos ad=0.066p pd=1.04u as=0.066p ps=1.04u w=0.3u l=0.13u
X1 xcell_15_15_qb xcell_15_15_q VDD VDD sg13_lv_pmos ad=0.045p pd=0.9u as=0.045p ps=0.9u w=0.15u l=0.2u
X2 BL WL xcell_15_15_q VSS sg13_lv_nmos ad=0.0495p pd=0.96u as=0.0495p ps=0.96u w=0.15u l=0.13u
X3 xcell_14_15_q VSS BL VSS sg13_lv_nmos ad=0.0495p pd=0.96u as=0.0495p ps=0.96u w=0.15u l=0.13u
X4 VSS xcell_15_15_q xcell_15_15_qb VSS sg13_lv_nmos ad=0.066p pd=1.04u as=0.066p ps=1.04u w=0.3u l=0.13u
X5 xcell_14_15_q xcell_14_15_qb VDD VDD sg13_lv_pmos ad=0.045p pd=0.9u as=0.045p ps=0.9u w=0.15u l=0.2u
X6 xcell_15_15_qb WL BLB VSS sg13_lv_nmos ad=0.0495p pd=0.96u as=0.0495p ps=0.96u w=0.15u l=0.13u
X7 xcell_15_15_q xcell_15_15_qb VDD VDD sg13_lv_pmos ad=0.045p pd=0.9u as=0.045p ps=0.9u w=0.15u l=0.2u
X8 BLB VSS xcell_14_15_qb VSS sg13_lv_nmos ad=0.0495p pd=0.96u as=0.0495p ps=0.96u w=0.15u l=0.13u
X9 xcell_15_15_q xcell_15_15_qb VSS VSS sg13_lv_nmos ad=0.066p pd=1.04u as=0.066p ps=1.04u w=0.3u l=0.13u
X10 VSS xcell_14_15_q xcell_14_15_qb VSS sg13_lv_nmos ad=0.066p pd=1.04u as=0.066p ps=1.04u w=0.3u l=0.13u
X11 VDD xcell_14_15_q xcell_14_15_qb VDD sg13_lv_pmos ad=0.045p pd=0.9u as=0.045p ps=0.9u w=0.15u l=0.2u
C0 xcell_15_15_q VSS 0.21f
C1 xcell_15_15_qb VSS 0.21f
C2 xcell_14_15_q VSS 0.21f
C3 xcell_14_15_qb VSS 0.21f
C4 BL VSS 0.35f
C5 BLB VSS 0.35f
C6 WL VSS 0.42f
.ends gwarm_array
