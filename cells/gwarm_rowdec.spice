* ------------------------------------------------------------------------------
* gwarm_rowdec.spice  NAND predecode, NOR row gate, word-line driver
* ------------------------------------------------------------------------------
.subckt gwarm_rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XNA0 A0B A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1   $ drives four NAND inputs
XPA0 A0B A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNA1 A1B A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPA1 A1B A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNA2 A2B A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPA2 A2B A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNA3 A3B A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPA3 A3B A3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* enable complement
XNEN WLENB WLEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1   $ sixteen NOR inputs and the wire
XPEN WLENB WLEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 m=1

* predecoders, active low
XPDA0 PA0 A0B A1B VDD VSS gwarm_rowdec_nand2
XPDA1 PA1 A0  A1B VDD VSS gwarm_rowdec_nand2
XPDA2 PA2 A0B A1  VDD VSS gwarm_rowdec_nand2
XPDA3 PA3 A0  A1  VDD VSS gwarm_rowdec_nand2
XPDB0 PB0 A2B A3B VDD VSS gwarm_rowdec_nand2
XPDB1 PB1 A2  A3B VDD VSS gwarm_rowdec_nand2
XPDB2 PB2 A2B A3  VDD VSS gwarm_rowdec_nand2
XPDB3 PB3 A2  A3  VDD VSS gwarm_rowdec_nand2

* row gates and drivers
XROW0  WL0  PA0 PB0 WLENB VDD VSS gwarm_rowdec_row
XROW1  WL1  PA1 PB0 WLENB VDD VSS gwarm_rowdec_row
XROW2  WL2  PA2 PB0 WLENB VDD VSS gwarm_rowdec_row
XROW3  WL3  PA3 PB0 WLENB VDD VSS gwarm_rowdec_row
XROW4  WL4  PA0 PB1 WLENB VDD VSS gwarm_rowdec_row
XROW5  WL5  PA1 PB1 WLENB VDD VSS gwarm_rowdec_row
XROW6  WL6  PA2 PB1 WLENB VDD VSS gwarm_rowdec_row
XROW7  WL7  PA3 PB1 WLENB VDD VSS gwarm_rowdec_row
XROW8  WL8  PA0 PB2 WLENB VDD VSS gwarm_rowdec_row
XROW9  WL9  PA1 PB2 WLENB VDD VSS gwarm_rowdec_row
XROW10 WL10 PA2 PB2 WLENB VDD VSS gwarm_rowdec_row
XROW11 WL11 PA3 PB2 WLENB VDD VSS gwarm_rowdec_row
XROW12 WL12 PA0 PB3 WLENB VDD VSS gwarm_rowdec_row
XROW13 WL13 PA1 PB3 WLENB VDD VSS gwarm_rowdec_row
XROW14 WL14 PA2 PB3 WLENB VDD VSS gwarm_rowdec_row
XROW15 WL15 PA3 PB3 WLENB VDD VSS gwarm_rowdec_row
.ends gwarm_rowdec

.subckt gwarm_rowdec_nand2 Y A B VDD VSS
XNA Y   A VX  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1   $ two in series
XNB VX  B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XPA Y   A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1   $ drives four row gates
XPB Y   B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ends gwarm_rowdec_nand2

.subckt gwarm_rowdec_row WL PA PB ENB VDD VSS
XP1 V1  PA  VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1   $ three in series, so three times wide
XP2 V2  PB  V1  VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XP3 SEL ENB V2  VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN1 SEL PA  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN2 SEL PB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN3 SEL ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN4 SELB SEL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP4 SELB SEL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN5 WL SELB VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1   $ 32 pass gates and 16 fF of wire
XP5 WL SELB VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 m=1
.ends gwarm_rowdec_row
