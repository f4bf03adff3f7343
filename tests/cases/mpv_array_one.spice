* ------------------------------------------------------------------------------
* mpv_array_one.spice  one-cell stand-in for gwarm_array
* ------------------------------------------------------------------------------
.subckt gwarm_array WL BL BLB VDD VSS
xcell_15_15 WL BL BLB VDD VSS gwarm_bitcell
.ends gwarm_array
