v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 240 200 0 0 {name=p_BL lab=BL}
C {devices/iopin.sym} 240 240 0 0 {name=p_BLB lab=BLB}
C {devices/ipin.sym} 240 280 0 0 {name=p_SAE lab=SAE}
C {devices/ipin.sym} 240 320 0 0 {name=p_WDE lab=WDE}
C {devices/ipin.sym} 240 360 0 0 {name=p_RST_N lab=RST_N}
C {devices/opin.sym} 240 400 0 0 {name=p_Q lab=Q}
C {devices/iopin.sym} 240 440 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 480 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=NI1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l_NI1_G sig_type=std_logic lab=SAE}
N 580 290 580 260 {lab=ISOO}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_NI1_D sig_type=std_logic lab=ISOO}
N 580 350 580 380 {lab=VSS}
C {devices/lab_pin.sym} 580 380 0 1 {name=l_NI1_S sig_type=std_logic lab=VSS}
N 580 320 670 320 {lab=VSS}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_NI1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=NI2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_NI2_G sig_type=std_logic lab=WDE}
N 580 490 580 460 {lab=ISOO}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_NI2_D sig_type=std_logic lab=ISOO}
N 580 550 580 580 {lab=VSS}
C {devices/lab_pin.sym} 580 580 0 1 {name=l_NI2_S sig_type=std_logic lab=VSS}
N 580 520 670 520 {lab=VSS}
C {devices/lab_pin.sym} 670 520 0 1 {name=l_NI2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 720 0 0 {name=PI1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 720 0 0 {name=l_PI1_G sig_type=std_logic lab=SAE}
N 580 690 580 660 {lab=VDD}
C {devices/lab_pin.sym} 580 660 0 1 {name=l_PI1_S sig_type=std_logic lab=VDD}
N 580 750 580 780 {lab=ISOM}
C {devices/lab_pin.sym} 580 780 0 1 {name=l_PI1_D sig_type=std_logic lab=ISOM}
N 580 720 670 720 {lab=VDD}
C {devices/lab_pin.sym} 670 720 0 1 {name=l_PI1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 920 0 0 {name=PI2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 920 0 0 {name=l_PI2_G sig_type=std_logic lab=WDE}
N 580 890 580 860 {lab=ISOM}
C {devices/lab_pin.sym} 580 860 0 1 {name=l_PI2_S sig_type=std_logic lab=ISOM}
N 580 950 580 980 {lab=ISOO}
C {devices/lab_pin.sym} 580 980 0 1 {name=l_PI2_D sig_type=std_logic lab=ISOO}
N 580 920 670 920 {lab=VDD}
C {devices/lab_pin.sym} 670 920 0 1 {name=l_PI2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1120 0 0 {name=NI3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l_NI3_G sig_type=std_logic lab=ISOO}
N 580 1090 580 1060 {lab=ISOG}
C {devices/lab_pin.sym} 580 1060 0 1 {name=l_NI3_D sig_type=std_logic lab=ISOG}
N 580 1150 580 1180 {lab=VSS}
C {devices/lab_pin.sym} 580 1180 0 1 {name=l_NI3_S sig_type=std_logic lab=VSS}
N 580 1120 670 1120 {lab=VSS}
C {devices/lab_pin.sym} 670 1120 0 1 {name=l_NI3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 320 0 0 {name=PI3
l=0.18u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 320 0 0 {name=l_PI3_G sig_type=std_logic lab=ISOO}
N 880 290 880 260 {lab=VDD}
C {devices/lab_pin.sym} 880 260 0 1 {name=l_PI3_S sig_type=std_logic lab=VDD}
N 880 350 880 380 {lab=ISOG}
C {devices/lab_pin.sym} 880 380 0 1 {name=l_PI3_D sig_type=std_logic lab=ISOG}
N 880 320 970 320 {lab=VDD}
C {devices/lab_pin.sym} 970 320 0 1 {name=l_PI3_B sig_type=std_logic lab=VDD}
T {isolation control, open while SAE and WDE are
low} 480 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 320 0 0 {name=PS1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l_PS1_G sig_type=std_logic lab=ISOG}
N 1180 290 1180 260 {lab=SL}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l_PS1_S sig_type=std_logic lab=SL}
N 1180 350 1180 380 {lab=BL}
C {devices/lab_pin.sym} 1180 380 0 1 {name=l_PS1_D sig_type=std_logic lab=BL}
N 1180 320 1270 320 {lab=VDD}
C {devices/lab_pin.sym} 1270 320 0 1 {name=l_PS1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 520 0 0 {name=PS2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l_PS2_G sig_type=std_logic lab=ISOG}
N 1180 490 1180 460 {lab=SLB}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l_PS2_S sig_type=std_logic lab=SLB}
N 1180 550 1180 580 {lab=BLB}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l_PS2_D sig_type=std_logic lab=BLB}
N 1180 520 1270 520 {lab=VDD}
C {devices/lab_pin.sym} 1270 520 0 1 {name=l_PS2_B sig_type=std_logic lab=VDD}
T {isolation} 1080 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 320 0 0 {name=NL1
l=0.20u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l_NL1_G sig_type=std_logic lab=SLB}
N 1480 290 1480 260 {lab=SL}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l_NL1_D sig_type=std_logic lab=SL}
N 1480 350 1480 380 {lab=TAIL}
C {devices/lab_pin.sym} 1480 380 0 1 {name=l_NL1_S sig_type=std_logic lab=TAIL}
N 1480 320 1570 320 {lab=VSS}
C {devices/lab_pin.sym} 1570 320 0 1 {name=l_NL1_B sig_type=std_logic lab=VSS}
T {area for offset, sigma near 12 mV} 1400 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=NL2
l=0.20u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_NL2_G sig_type=std_logic lab=SL}
N 1480 490 1480 460 {lab=SLB}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l_NL2_D sig_type=std_logic lab=SLB}
N 1480 550 1480 580 {lab=TAIL}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l_NL2_S sig_type=std_logic lab=TAIL}
N 1480 520 1570 520 {lab=VSS}
C {devices/lab_pin.sym} 1570 520 0 1 {name=l_NL2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 720 0 0 {name=PL1
l=0.20u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 720 0 0 {name=l_PL1_G sig_type=std_logic lab=SLB}
N 1480 690 1480 660 {lab=VDD}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l_PL1_S sig_type=std_logic lab=VDD}
N 1480 750 1480 780 {lab=SL}
C {devices/lab_pin.sym} 1480 780 0 1 {name=l_PL1_D sig_type=std_logic lab=SL}
N 1480 720 1570 720 {lab=VDD}
C {devices/lab_pin.sym} 1570 720 0 1 {name=l_PL1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 920 0 0 {name=PL2
l=0.20u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 920 0 0 {name=l_PL2_G sig_type=std_logic lab=SL}
N 1480 890 1480 860 {lab=VDD}
C {devices/lab_pin.sym} 1480 860 0 1 {name=l_PL2_S sig_type=std_logic lab=VDD}
N 1480 950 1480 980 {lab=SLB}
C {devices/lab_pin.sym} 1480 980 0 1 {name=l_PL2_D sig_type=std_logic lab=SLB}
N 1480 920 1570 920 {lab=VDD}
C {devices/lab_pin.sym} 1570 920 0 1 {name=l_PL2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1120 0 0 {name=NT
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 1120 0 0 {name=l_NT_G sig_type=std_logic lab=SAE}
N 1480 1090 1480 1060 {lab=TAIL}
C {devices/lab_pin.sym} 1480 1060 0 1 {name=l_NT_D sig_type=std_logic lab=TAIL}
N 1480 1150 1480 1180 {lab=VSS}
C {devices/lab_pin.sym} 1480 1180 0 1 {name=l_NT_S sig_type=std_logic lab=VSS}
N 1480 1120 1570 1120 {lab=VSS}
C {devices/lab_pin.sym} 1570 1120 0 1 {name=l_NT_B sig_type=std_logic lab=VSS}
T {latch} 1380 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 320 0 0 {name=NK1
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l_NK1_G sig_type=std_logic lab=SL}
N 1780 290 1780 260 {lab=SLN}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l_NK1_D sig_type=std_logic lab=SLN}
N 1780 350 1780 380 {lab=VSS}
C {devices/lab_pin.sym} 1780 380 0 1 {name=l_NK1_S sig_type=std_logic lab=VSS}
N 1780 320 1870 320 {lab=VSS}
C {devices/lab_pin.sym} 1870 320 0 1 {name=l_NK1_B sig_type=std_logic lab=VSS}
T {low threshold, so a common dip
never trips both} 1700 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 520 0 0 {name=PK1
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l_PK1_G sig_type=std_logic lab=SL}
N 1780 490 1780 460 {lab=VDD}
C {devices/lab_pin.sym} 1780 460 0 1 {name=l_PK1_S sig_type=std_logic lab=VDD}
N 1780 550 1780 580 {lab=SLN}
C {devices/lab_pin.sym} 1780 580 0 1 {name=l_PK1_D sig_type=std_logic lab=SLN}
N 1780 520 1870 520 {lab=VDD}
C {devices/lab_pin.sym} 1870 520 0 1 {name=l_PK1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 720 0 0 {name=NK2
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 720 0 0 {name=l_NK2_G sig_type=std_logic lab=SLB}
N 1780 690 1780 660 {lab=SLBN}
C {devices/lab_pin.sym} 1780 660 0 1 {name=l_NK2_D sig_type=std_logic lab=SLBN}
N 1780 750 1780 780 {lab=VSS}
C {devices/lab_pin.sym} 1780 780 0 1 {name=l_NK2_S sig_type=std_logic lab=VSS}
N 1780 720 1870 720 {lab=VSS}
C {devices/lab_pin.sym} 1870 720 0 1 {name=l_NK2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 920 0 0 {name=PK2
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 920 0 0 {name=l_PK2_G sig_type=std_logic lab=SLB}
N 1780 890 1780 860 {lab=VDD}
C {devices/lab_pin.sym} 1780 860 0 1 {name=l_PK2_S sig_type=std_logic lab=VDD}
N 1780 950 1780 980 {lab=SLBN}
C {devices/lab_pin.sym} 1780 980 0 1 {name=l_PK2_D sig_type=std_logic lab=SLBN}
N 1780 920 1870 920 {lab=VDD}
C {devices/lab_pin.sym} 1870 920 0 1 {name=l_PK2_B sig_type=std_logic lab=VDD}
T {resolve detectors} 1680 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 320 0 0 {name=NS1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l_NS1_G sig_type=std_logic lab=SAE}
N 2080 290 2080 260 {lab=SETB}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l_NS1_D sig_type=std_logic lab=SETB}
N 2080 350 2080 380 {lab=SX}
C {devices/lab_pin.sym} 2080 380 0 1 {name=l_NS1_S sig_type=std_logic lab=SX}
N 2080 320 2170 320 {lab=VSS}
C {devices/lab_pin.sym} 2170 320 0 1 {name=l_NS1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 520 0 0 {name=NS2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 520 0 0 {name=l_NS2_G sig_type=std_logic lab=SLBN}
N 2080 490 2080 460 {lab=SX}
C {devices/lab_pin.sym} 2080 460 0 1 {name=l_NS2_D sig_type=std_logic lab=SX}
N 2080 550 2080 580 {lab=VSS}
C {devices/lab_pin.sym} 2080 580 0 1 {name=l_NS2_S sig_type=std_logic lab=VSS}
N 2080 520 2170 520 {lab=VSS}
C {devices/lab_pin.sym} 2170 520 0 1 {name=l_NS2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 720 0 0 {name=PS3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 720 0 0 {name=l_PS3_G sig_type=std_logic lab=SAE}
N 2080 690 2080 660 {lab=VDD}
C {devices/lab_pin.sym} 2080 660 0 1 {name=l_PS3_S sig_type=std_logic lab=VDD}
N 2080 750 2080 780 {lab=SETB}
C {devices/lab_pin.sym} 2080 780 0 1 {name=l_PS3_D sig_type=std_logic lab=SETB}
N 2080 720 2170 720 {lab=VDD}
C {devices/lab_pin.sym} 2170 720 0 1 {name=l_PS3_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 920 0 0 {name=PS4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 920 0 0 {name=l_PS4_G sig_type=std_logic lab=SLBN}
N 2080 890 2080 860 {lab=VDD}
C {devices/lab_pin.sym} 2080 860 0 1 {name=l_PS4_S sig_type=std_logic lab=VDD}
N 2080 950 2080 980 {lab=SETB}
C {devices/lab_pin.sym} 2080 980 0 1 {name=l_PS4_D sig_type=std_logic lab=SETB}
N 2080 920 2170 920 {lab=VDD}
C {devices/lab_pin.sym} 2170 920 0 1 {name=l_PS4_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 1120 0 0 {name=NR1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 1120 0 0 {name=l_NR1_G sig_type=std_logic lab=SAE}
N 2080 1090 2080 1060 {lab=RSTB}
C {devices/lab_pin.sym} 2080 1060 0 1 {name=l_NR1_D sig_type=std_logic lab=RSTB}
N 2080 1150 2080 1180 {lab=RX}
C {devices/lab_pin.sym} 2080 1180 0 1 {name=l_NR1_S sig_type=std_logic lab=RX}
N 2080 1120 2170 1120 {lab=VSS}
C {devices/lab_pin.sym} 2170 1120 0 1 {name=l_NR1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 320 0 0 {name=NR2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2340 320 0 0 {name=l_NR2_G sig_type=std_logic lab=SLN}
N 2380 290 2380 260 {lab=RX}
C {devices/lab_pin.sym} 2380 260 0 1 {name=l_NR2_D sig_type=std_logic lab=RX}
N 2380 350 2380 380 {lab=VSS}
C {devices/lab_pin.sym} 2380 380 0 1 {name=l_NR2_S sig_type=std_logic lab=VSS}
N 2380 320 2470 320 {lab=VSS}
C {devices/lab_pin.sym} 2470 320 0 1 {name=l_NR2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 520 0 0 {name=PR1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2340 520 0 0 {name=l_PR1_G sig_type=std_logic lab=SAE}
N 2380 490 2380 460 {lab=VDD}
C {devices/lab_pin.sym} 2380 460 0 1 {name=l_PR1_S sig_type=std_logic lab=VDD}
N 2380 550 2380 580 {lab=RSTB}
C {devices/lab_pin.sym} 2380 580 0 1 {name=l_PR1_D sig_type=std_logic lab=RSTB}
N 2380 520 2470 520 {lab=VDD}
C {devices/lab_pin.sym} 2470 520 0 1 {name=l_PR1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 720 0 0 {name=PR2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2340 720 0 0 {name=l_PR2_G sig_type=std_logic lab=SLN}
N 2380 690 2380 660 {lab=VDD}
C {devices/lab_pin.sym} 2380 660 0 1 {name=l_PR2_S sig_type=std_logic lab=VDD}
N 2380 750 2380 780 {lab=RSTB}
C {devices/lab_pin.sym} 2380 780 0 1 {name=l_PR2_D sig_type=std_logic lab=RSTB}
N 2380 720 2470 720 {lab=VDD}
C {devices/lab_pin.sym} 2470 720 0 1 {name=l_PR2_B sig_type=std_logic lab=VDD}
T {set and reset while SAE is high} 1980 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 320 0 0 {name=NO1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2640 320 0 0 {name=l_NO1_G sig_type=std_logic lab=SETB}
N 2680 290 2680 260 {lab=QI}
C {devices/lab_pin.sym} 2680 260 0 1 {name=l_NO1_D sig_type=std_logic lab=QI}
N 2680 350 2680 380 {lab=OX1}
C {devices/lab_pin.sym} 2680 380 0 1 {name=l_NO1_S sig_type=std_logic lab=OX1}
N 2680 320 2770 320 {lab=VSS}
C {devices/lab_pin.sym} 2770 320 0 1 {name=l_NO1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 520 0 0 {name=NO2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2640 520 0 0 {name=l_NO2_G sig_type=std_logic lab=QIB}
N 2680 490 2680 460 {lab=OX1}
C {devices/lab_pin.sym} 2680 460 0 1 {name=l_NO2_D sig_type=std_logic lab=OX1}
N 2680 550 2680 580 {lab=VSS}
C {devices/lab_pin.sym} 2680 580 0 1 {name=l_NO2_S sig_type=std_logic lab=VSS}
N 2680 520 2770 520 {lab=VSS}
C {devices/lab_pin.sym} 2770 520 0 1 {name=l_NO2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 720 0 0 {name=PO1
l=0.18u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2640 720 0 0 {name=l_PO1_G sig_type=std_logic lab=SETB}
N 2680 690 2680 660 {lab=VDD}
C {devices/lab_pin.sym} 2680 660 0 1 {name=l_PO1_S sig_type=std_logic lab=VDD}
N 2680 750 2680 780 {lab=QI}
C {devices/lab_pin.sym} 2680 780 0 1 {name=l_PO1_D sig_type=std_logic lab=QI}
N 2680 720 2770 720 {lab=VDD}
C {devices/lab_pin.sym} 2770 720 0 1 {name=l_PO1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 920 0 0 {name=PO2
l=0.18u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2640 920 0 0 {name=l_PO2_G sig_type=std_logic lab=QIB}
N 2680 890 2680 860 {lab=VDD}
C {devices/lab_pin.sym} 2680 860 0 1 {name=l_PO2_S sig_type=std_logic lab=VDD}
N 2680 950 2680 980 {lab=QI}
C {devices/lab_pin.sym} 2680 980 0 1 {name=l_PO2_D sig_type=std_logic lab=QI}
N 2680 920 2770 920 {lab=VDD}
C {devices/lab_pin.sym} 2770 920 0 1 {name=l_PO2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1120 0 0 {name=NO3
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2640 1120 0 0 {name=l_NO3_G sig_type=std_logic lab=RSTB}
N 2680 1090 2680 1060 {lab=QIB}
C {devices/lab_pin.sym} 2680 1060 0 1 {name=l_NO3_D sig_type=std_logic lab=QIB}
N 2680 1150 2680 1180 {lab=OX2}
C {devices/lab_pin.sym} 2680 1180 0 1 {name=l_NO3_S sig_type=std_logic lab=OX2}
N 2680 1120 2770 1120 {lab=VSS}
C {devices/lab_pin.sym} 2770 1120 0 1 {name=l_NO3_B sig_type=std_logic lab=VSS}
T {three in series} 2600 1194 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 320 0 0 {name=NO4
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 320 0 0 {name=l_NO4_G sig_type=std_logic lab=RST_N}
N 2980 290 2980 260 {lab=OX2}
C {devices/lab_pin.sym} 2980 260 0 1 {name=l_NO4_D sig_type=std_logic lab=OX2}
N 2980 350 2980 380 {lab=OX3}
C {devices/lab_pin.sym} 2980 380 0 1 {name=l_NO4_S sig_type=std_logic lab=OX3}
N 2980 320 3070 320 {lab=VSS}
C {devices/lab_pin.sym} 3070 320 0 1 {name=l_NO4_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 520 0 0 {name=NO5
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 520 0 0 {name=l_NO5_G sig_type=std_logic lab=QI}
N 2980 490 2980 460 {lab=OX3}
C {devices/lab_pin.sym} 2980 460 0 1 {name=l_NO5_D sig_type=std_logic lab=OX3}
N 2980 550 2980 580 {lab=VSS}
C {devices/lab_pin.sym} 2980 580 0 1 {name=l_NO5_S sig_type=std_logic lab=VSS}
N 2980 520 3070 520 {lab=VSS}
C {devices/lab_pin.sym} 3070 520 0 1 {name=l_NO5_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 720 0 0 {name=PO3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 720 0 0 {name=l_PO3_G sig_type=std_logic lab=RSTB}
N 2980 690 2980 660 {lab=VDD}
C {devices/lab_pin.sym} 2980 660 0 1 {name=l_PO3_S sig_type=std_logic lab=VDD}
N 2980 750 2980 780 {lab=QIB}
C {devices/lab_pin.sym} 2980 780 0 1 {name=l_PO3_D sig_type=std_logic lab=QIB}
N 2980 720 3070 720 {lab=VDD}
C {devices/lab_pin.sym} 3070 720 0 1 {name=l_PO3_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 920 0 0 {name=PO4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 920 0 0 {name=l_PO4_G sig_type=std_logic lab=RST_N}
N 2980 890 2980 860 {lab=VDD}
C {devices/lab_pin.sym} 2980 860 0 1 {name=l_PO4_S sig_type=std_logic lab=VDD}
N 2980 950 2980 980 {lab=QIB}
C {devices/lab_pin.sym} 2980 980 0 1 {name=l_PO4_D sig_type=std_logic lab=QIB}
N 2980 920 3070 920 {lab=VDD}
C {devices/lab_pin.sym} 3070 920 0 1 {name=l_PO4_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 1120 0 0 {name=PO5
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 1120 0 0 {name=l_PO5_G sig_type=std_logic lab=QI}
N 2980 1090 2980 1060 {lab=VDD}
C {devices/lab_pin.sym} 2980 1060 0 1 {name=l_PO5_S sig_type=std_logic lab=VDD}
N 2980 1150 2980 1180 {lab=QIB}
C {devices/lab_pin.sym} 2980 1180 0 1 {name=l_PO5_D sig_type=std_logic lab=QIB}
N 2980 1120 3070 1120 {lab=VDD}
C {devices/lab_pin.sym} 3070 1120 0 1 {name=l_PO5_B sig_type=std_logic lab=VDD}
T {output latch, cleared by RST_N} 2580 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 320 0 0 {name=NQ1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3240 320 0 0 {name=l_NQ1_G sig_type=std_logic lab=QI}
N 3280 290 3280 260 {lab=QB}
C {devices/lab_pin.sym} 3280 260 0 1 {name=l_NQ1_D sig_type=std_logic lab=QB}
N 3280 350 3280 380 {lab=VSS}
C {devices/lab_pin.sym} 3280 380 0 1 {name=l_NQ1_S sig_type=std_logic lab=VSS}
N 3280 320 3370 320 {lab=VSS}
C {devices/lab_pin.sym} 3370 320 0 1 {name=l_NQ1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 520 0 0 {name=PQ1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3240 520 0 0 {name=l_PQ1_G sig_type=std_logic lab=QI}
N 3280 490 3280 460 {lab=VDD}
C {devices/lab_pin.sym} 3280 460 0 1 {name=l_PQ1_S sig_type=std_logic lab=VDD}
N 3280 550 3280 580 {lab=QB}
C {devices/lab_pin.sym} 3280 580 0 1 {name=l_PQ1_D sig_type=std_logic lab=QB}
N 3280 520 3370 520 {lab=VDD}
C {devices/lab_pin.sym} 3370 520 0 1 {name=l_PQ1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 720 0 0 {name=NQ2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3240 720 0 0 {name=l_NQ2_G sig_type=std_logic lab=QB}
N 3280 690 3280 660 {lab=Q}
C {devices/lab_pin.sym} 3280 660 0 1 {name=l_NQ2_D sig_type=std_logic lab=Q}
N 3280 750 3280 780 {lab=VSS}
C {devices/lab_pin.sym} 3280 780 0 1 {name=l_NQ2_S sig_type=std_logic lab=VSS}
N 3280 720 3370 720 {lab=VSS}
C {devices/lab_pin.sym} 3370 720 0 1 {name=l_NQ2_B sig_type=std_logic lab=VSS}
T {a gate input and 20 fF of wire} 3200 794 0 0 0.25 0.25 {layer=11}
T {long, off in standby} 3200 964 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 920 0 0 {name=PQ2
l=0.18u
w=1.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3240 920 0 0 {name=l_PQ2_G sig_type=std_logic lab=QB}
N 3280 890 3280 860 {lab=VDD}
C {devices/lab_pin.sym} 3280 860 0 1 {name=l_PQ2_S sig_type=std_logic lab=VDD}
N 3280 950 3280 980 {lab=Q}
C {devices/lab_pin.sym} 3280 980 0 1 {name=l_PQ2_D sig_type=std_logic lab=Q}
N 3280 920 3370 920 {lab=VDD}
C {devices/lab_pin.sym} 3370 920 0 1 {name=l_PQ2_B sig_type=std_logic lab=VDD}
T {output buffer} 3180 130 0 0 0.4 0.4 {}
L 4 0 0 3560 0 {}
L 4 0 60 3560 60 {}
T {gwarm_sense.sch  isolated latch sense amplifier and output latch} 20 12 0 0 0.6 0.6 {}
