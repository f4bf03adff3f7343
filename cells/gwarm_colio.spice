* ------------------------------------------------------------------------------
* gwarm_colio.spice  precharge, data-in latch and write driver
* ------------------------------------------------------------------------------
.subckt gwarm_colio BL BLB PCH_N WDE CLK D VDD VSS

* precharge buffer
XNB1 PCB  PCH_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPB1 PCB  PCH_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNB2 PCL  PCB   VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1   $ three precharge gates
XPB2 PCL  PCB   VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1

* precharge and equalise
XPP1 BL  PCL VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1   $ restores 40 fF well inside 3 ns
XPP2 BLB PCL VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XPEQ BL  PCL BLB VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* clock buffer
XNC1 CKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPC1 CKB CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* data-in latch, transparent while CLK is low
XNT1 D   CKB DL  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPT1 D   CLK DL  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNL1 DLB DL  VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1   $ long channel for standby leakage
XPL1 DLB DL  VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNL2 DF  DLB VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
XPL2 DF  DLB VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNT2 DF  CLK DL  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPT2 DF  CKB DL  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNL3 DLI DLB VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
XPL3 DLI DLB VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1

* write enable, WDE while precharge is off
XNW1 WENB WDE WX  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNW2 WX   PCL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW1 WENB WDE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPW2 WENB PCL VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* driver gates, zero on BL and one on BLB
XNG1 GBL  WENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XNG2 GBL  DLI  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPG1 GBLM WENB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XPG2 GBL  DLI  GBLM VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNG3 GBLB WENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XNG4 GBLB DLB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPG3 GBBM WENB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XPG4 GBLB DLB  GBBM VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* write drivers
XNDL BL  GBL  VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1   $ 40 fF to ground in 0.15 ns at ss
XNDR BLB GBLB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
.ends gwarm_colio
