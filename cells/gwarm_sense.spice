* ------------------------------------------------------------------------------
* gwarm_sense.spice  isolated latch sense amplifier and output latch
* ------------------------------------------------------------------------------
.subckt gwarm_sense BL BLB SAE WDE RST_N Q VDD VSS

* isolation control, open while SAE and WDE are low
XNI1 ISOO SAE  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XNI2 ISOO WDE  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPI1 ISOM SAE  VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XPI2 ISOO WDE  ISOM VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNI3 ISOG ISOO VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPI3 ISOG ISOO VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* isolation
XPS1 BL  ISOG SL  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XPS2 BLB ISOG SLB VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* latch
XNL1 SL  SLB TAIL VSS sg13_lv_nmos w=1.00u l=0.20u ng=1 m=1   $ area for offset, sigma near 12 mV
XNL2 SLB SL  TAIL VSS sg13_lv_nmos w=1.00u l=0.20u ng=1 m=1
XPL1 SL  SLB VDD  VDD sg13_lv_pmos w=0.50u l=0.20u ng=1 m=1
XPL2 SLB SL  VDD  VDD sg13_lv_pmos w=0.50u l=0.20u ng=1 m=1
XNT  TAIL SAE VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1

* resolve detectors
XNK1 SLN  SL  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1   $ low threshold, so a common dip never trips both
XPK1 SLN  SL  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNK2 SLBN SLB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPK2 SLBN SLB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* set and reset while SAE is high
XNS1 SETB SAE  SX  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNS2 SX   SLBN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS3 SETB SAE  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPS4 SETB SLBN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNR1 RSTB SAE  RX  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNR2 RX   SLN  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPR1 RSTB SAE  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPR2 RSTB SLN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* output latch, cleared by RST_N
XNO1 QI  SETB OX1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNO2 OX1 QIB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPO1 QI  SETB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPO2 QI  QIB  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNO3 QIB RSTB  OX2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1   $ three in series
XNO4 OX2 RST_N OX3 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XNO5 OX3 QI    VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPO3 QIB RSTB  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPO4 QIB RST_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPO5 QIB QI    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* output buffer
XNQ1 QB  QI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPQ1 QB  QI VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNQ2 Q   QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1   $ a gate input and 20 fF of wire
XPQ2 Q   QB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ends gwarm_sense
