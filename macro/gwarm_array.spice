* ------------------------------------------------------------------------------
* gwarm_array.spice  16 by 16 bitcells
* ------------------------------------------------------------------------------
* Typed out by macro/gen_array.tcl. Do not edit by hand.
.subckt gwarm_array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13
+ BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11
+ BLB12 BLB13 BLB14 BLB15 VDD VSS

* cells
xcell_0_0 WL0 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_0_1 WL0 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_0_2 WL0 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_0_3 WL0 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_0_4 WL0 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_0_5 WL0 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_0_6 WL0 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_0_7 WL0 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_0_8 WL0 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_0_9 WL0 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_0_10 WL0 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_0_11 WL0 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_0_12 WL0 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_0_13 WL0 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_0_14 WL0 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_0_15 WL0 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_1_0 WL1 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_1_1 WL1 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_1_2 WL1 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_1_3 WL1 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_1_4 WL1 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_1_5 WL1 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_1_6 WL1 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_1_7 WL1 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_1_8 WL1 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_1_9 WL1 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_1_10 WL1 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_1_11 WL1 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_1_12 WL1 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_1_13 WL1 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_1_14 WL1 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_1_15 WL1 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_2_0 WL2 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_2_1 WL2 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_2_2 WL2 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_2_3 WL2 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_2_4 WL2 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_2_5 WL2 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_2_6 WL2 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_2_7 WL2 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_2_8 WL2 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_2_9 WL2 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_2_10 WL2 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_2_11 WL2 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_2_12 WL2 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_2_13 WL2 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_2_14 WL2 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_2_15 WL2 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_3_0 WL3 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_3_1 WL3 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_3_2 WL3 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_3_3 WL3 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_3_4 WL3 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_3_5 WL3 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_3_6 WL3 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_3_7 WL3 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_3_8 WL3 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_3_9 WL3 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_3_10 WL3 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_3_11 WL3 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_3_12 WL3 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_3_13 WL3 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_3_14 WL3 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_3_15 WL3 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_4_0 WL4 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_4_1 WL4 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_4_2 WL4 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_4_3 WL4 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_4_4 WL4 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_4_5 WL4 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_4_6 WL4 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_4_7 WL4 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_4_8 WL4 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_4_9 WL4 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_4_10 WL4 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_4_11 WL4 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_4_12 WL4 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_4_13 WL4 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_4_14 WL4 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_4_15 WL4 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_5_0 WL5 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_5_1 WL5 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_5_2 WL5 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_5_3 WL5 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_5_4 WL5 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_5_5 WL5 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_5_6 WL5 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_5_7 WL5 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_5_8 WL5 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_5_9 WL5 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_5_10 WL5 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_5_11 WL5 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_5_12 WL5 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_5_13 WL5 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_5_14 WL5 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_5_15 WL5 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_6_0 WL6 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_6_1 WL6 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_6_2 WL6 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_6_3 WL6 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_6_4 WL6 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_6_5 WL6 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_6_6 WL6 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_6_7 WL6 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_6_8 WL6 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_6_9 WL6 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_6_10 WL6 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_6_11 WL6 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_6_12 WL6 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_6_13 WL6 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_6_14 WL6 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_6_15 WL6 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_7_0 WL7 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_7_1 WL7 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_7_2 WL7 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_7_3 WL7 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_7_4 WL7 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_7_5 WL7 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_7_6 WL7 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_7_7 WL7 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_7_8 WL7 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_7_9 WL7 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_7_10 WL7 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_7_11 WL7 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_7_12 WL7 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_7_13 WL7 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_7_14 WL7 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_7_15 WL7 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_8_0 WL8 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_8_1 WL8 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_8_2 WL8 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_8_3 WL8 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_8_4 WL8 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_8_5 WL8 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_8_6 WL8 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_8_7 WL8 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_8_8 WL8 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_8_9 WL8 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_8_10 WL8 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_8_11 WL8 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_8_12 WL8 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_8_13 WL8 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_8_14 WL8 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_8_15 WL8 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_9_0 WL9 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_9_1 WL9 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_9_2 WL9 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_9_3 WL9 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_9_4 WL9 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_9_5 WL9 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_9_6 WL9 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_9_7 WL9 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_9_8 WL9 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_9_9 WL9 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_9_10 WL9 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_9_11 WL9 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_9_12 WL9 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_9_13 WL9 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_9_14 WL9 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_9_15 WL9 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_10_0 WL10 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_10_1 WL10 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_10_2 WL10 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_10_3 WL10 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_10_4 WL10 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_10_5 WL10 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_10_6 WL10 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_10_7 WL10 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_10_8 WL10 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_10_9 WL10 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_10_10 WL10 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_10_11 WL10 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_10_12 WL10 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_10_13 WL10 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_10_14 WL10 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_10_15 WL10 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_11_0 WL11 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_11_1 WL11 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_11_2 WL11 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_11_3 WL11 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_11_4 WL11 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_11_5 WL11 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_11_6 WL11 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_11_7 WL11 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_11_8 WL11 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_11_9 WL11 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_11_10 WL11 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_11_11 WL11 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_11_12 WL11 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_11_13 WL11 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_11_14 WL11 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_11_15 WL11 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_12_0 WL12 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_12_1 WL12 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_12_2 WL12 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_12_3 WL12 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_12_4 WL12 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_12_5 WL12 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_12_6 WL12 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_12_7 WL12 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_12_8 WL12 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_12_9 WL12 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_12_10 WL12 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_12_11 WL12 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_12_12 WL12 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_12_13 WL12 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_12_14 WL12 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_12_15 WL12 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_13_0 WL13 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_13_1 WL13 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_13_2 WL13 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_13_3 WL13 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_13_4 WL13 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_13_5 WL13 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_13_6 WL13 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_13_7 WL13 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_13_8 WL13 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_13_9 WL13 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_13_10 WL13 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_13_11 WL13 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_13_12 WL13 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_13_13 WL13 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_13_14 WL13 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_13_15 WL13 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_14_0 WL14 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_14_1 WL14 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_14_2 WL14 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_14_3 WL14 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_14_4 WL14 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_14_5 WL14 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_14_6 WL14 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_14_7 WL14 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_14_8 WL14 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_14_9 WL14 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_14_10 WL14 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_14_11 WL14 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_14_12 WL14 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_14_13 WL14 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_14_14 WL14 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_14_15 WL14 BL15 BLB15 VDD VSS gwarm_bitcell
xcell_15_0 WL15 BL0 BLB0 VDD VSS gwarm_bitcell
xcell_15_1 WL15 BL1 BLB1 VDD VSS gwarm_bitcell
xcell_15_2 WL15 BL2 BLB2 VDD VSS gwarm_bitcell
xcell_15_3 WL15 BL3 BLB3 VDD VSS gwarm_bitcell
xcell_15_4 WL15 BL4 BLB4 VDD VSS gwarm_bitcell
xcell_15_5 WL15 BL5 BLB5 VDD VSS gwarm_bitcell
xcell_15_6 WL15 BL6 BLB6 VDD VSS gwarm_bitcell
xcell_15_7 WL15 BL7 BLB7 VDD VSS gwarm_bitcell
xcell_15_8 WL15 BL8 BLB8 VDD VSS gwarm_bitcell
xcell_15_9 WL15 BL9 BLB9 VDD VSS gwarm_bitcell
xcell_15_10 WL15 BL10 BLB10 VDD VSS gwarm_bitcell
xcell_15_11 WL15 BL11 BLB11 VDD VSS gwarm_bitcell
xcell_15_12 WL15 BL12 BLB12 VDD VSS gwarm_bitcell
xcell_15_13 WL15 BL13 BLB13 VDD VSS gwarm_bitcell
xcell_15_14 WL15 BL14 BLB14 VDD VSS gwarm_bitcell
xcell_15_15 WL15 BL15 BLB15 VDD VSS gwarm_bitcell
.ends gwarm_array
