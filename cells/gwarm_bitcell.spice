* ------------------------------------------------------------------------------
* gwarm_bitcell.spice  six-transistor bitcell, logic rules
* ------------------------------------------------------------------------------
.subckt gwarm_bitcell WL BL BLB VDD VSS
XPGL BL  WL Q   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   $ minimum, read current above 15 uA at ss
XPGR BLB WL QB  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPDL Q   QB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1   $ cell ratio 3.3 for read SNM at ff, 125 C
XPDR QB  Q  VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XPUL Q   QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 m=1   $ long and weak, for leakage and writability
XPUR QB  Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 m=1
.ends gwarm_bitcell
