* ------------------------------------------------------------------------------
* mpv_bitcell.spice  fixed-size six-transistor cell for the MPV tests
* ------------------------------------------------------------------------------
.subckt gwarm_bitcell WL BL BLB VDD VSS
*.PININFO WL:I BL:B BLB:B VDD:B VSS:B
XPGL BL  WL Q   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   $ pass gate on Q
XPGR BLB WL QB  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPDL Q   QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPDR QB  Q  VSS VSS sg13_lv_nmos
+ w=0.30u l=0.13u ng=1 m=1
XPUL Q   QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 m=1
XPUR QB  Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 m=1
.ends
