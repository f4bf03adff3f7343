* ------------------------------------------------------------------------------
* gwarm_pulsegen.spice  self-timed word-line pulse and sense enable
* ------------------------------------------------------------------------------
.subckt gwarm_pulsegen START RD TRIM0 TRIM1 WLEN SAE DONE VDD VSS

* start buffer
XNS0 STB  START VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS0 STB  START VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNS1 ST   STB   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS1 ST   STB   VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* address set-up delay
XSU1 ST  SU1 VDD VSS gwarm_pulsegen_delay
XSU2 SU1 SU2 VDD VSS gwarm_pulsegen_delay

* pulse delay
XPW1 SU2 PW1 VDD VSS gwarm_pulsegen_delay
XPW2 PW1 PW2 VDD VSS gwarm_pulsegen_delay
XPW3 PW2 PW3 VDD VSS gwarm_pulsegen_delay

* trim steps, one on TRIM0 and two on TRIM1
XTA1 PW3 TA1 VDD VSS gwarm_pulsegen_delay
XMXA TA  TRIM0 PW3 TA1 VDD VSS gwarm_pulsegen_mux
XTB1 TA  TB1 VDD VSS gwarm_pulsegen_delay
XTB2 TB1 TB2 VDD VSS gwarm_pulsegen_delay
XMXB PE  TRIM1 TA  TB2 VDD VSS gwarm_pulsegen_mux

* word-line enable, SU2 and not PE
XNW1 SU2B SU2  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW7 SU2B SU2  VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNW2 WLENI SU2B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNW3 WLENI PE   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW8 WLENM SU2B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XPW9 WLENI PE   WLENM VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XNW5 WLENB WLENI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW5 WLENB WLENI VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNW4 WLEN WLENB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1   $ rowdec input and wire
XPW0 WLEN WLENB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1

* sense enable on reads, RD and PE
XNE1 SAEB RD  SAEX VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XNE2 SAEX PE  VSS  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XPE1 SAEB RD  VDD  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XPE2 SAEB PE  VDD  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNE3 SAEC SAEB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XPE3 SAEC SAEB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XNE4 SAEC2 SAEC VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
XPE4 SAEC2 SAEC VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1 m=1
XNE5 SAE SAEC2 VSS VSS sg13_lv_nmos w=2.40u l=0.13u ng=1 m=1   $ sixteen latch tails and the wire
XPE5 SAE SAEC2 VDD VDD sg13_lv_pmos w=4.80u l=0.13u ng=1 m=1

* done, after the sense latch resolves, cleared with START
XDN1 PE  DN1 VDD VSS gwarm_pulsegen_delay
XDN2 DN1 DN2 VDD VSS gwarm_pulsegen_delay
XND1 DONEB DN2 DONEX VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XND2 DONEX ST  VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPD1 DONEB DN2 VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPD2 DONEB ST  VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XND3 DONE DONEB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPD3 DONE DONEB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
.ends gwarm_pulsegen

.subckt gwarm_pulsegen_delay IN OUT VDD VSS
XN1 MID IN  VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1   $ long channel sets the step
XP1 MID IN  VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1 m=1
XN2 OUT MID VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1
XP2 OUT MID VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1 m=1
.ends gwarm_pulsegen_delay

.subckt gwarm_pulsegen_mux Y SEL A B VDD VSS
XNI SELB SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPI SELB SEL VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN1 YA A    NA1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN2 NA1 SELB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP1 YA A    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP2 YA SELB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN3 YB B    NB1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN4 NB1 SEL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP3 YB B    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP4 YB SEL  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN5 Y  YA   NY1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN6 NY1 YB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP5 Y  YA   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP6 Y  YB   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ends gwarm_pulsegen_mux
