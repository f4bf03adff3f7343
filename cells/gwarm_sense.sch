v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 240 200 0 0 {name=p_BL lab=BL}
C {devices/iopin.sym} 240 240 0 0 {name=p_BLB lab=BLB}
C {devices/ipin.sym} 240 280 0 0 {name=p_SAE lab=SAE}
C {devices/ipin.sym} 240 320 0 0 {name=p_ISOG lab=ISOG}
C {devices/ipin.sym} 240 360 0 0 {name=p_RST_N lab=RST_N}
C {devices/opin.sym} 240 400 0 0 {name=p_Q lab=Q}
C {devices/iopin.sym} 240 440 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 480 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
T {isolation} 480 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 320 0 0 {name=PS1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l_PS1_G sig_type=std_logic lab=ISOG}
N 580 290 580 260 {lab=SL}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_PS1_S sig_type=std_logic lab=SL}
N 580 350 580 380 {lab=BL}
C {devices/lab_pin.sym} 580 380 0 1 {name=l_PS1_D sig_type=std_logic lab=BL}
N 580 320 670 320 {lab=VDD}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_PS1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 520 0 0 {name=PS2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_PS2_G sig_type=std_logic lab=ISOG}
N 580 490 580 460 {lab=SLB}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_PS2_S sig_type=std_logic lab=SLB}
N 580 550 580 580 {lab=BLB}
C {devices/lab_pin.sym} 580 580 0 1 {name=l_PS2_D sig_type=std_logic lab=BLB}
N 580 520 670 520 {lab=VDD}
C {devices/lab_pin.sym} 670 520 0 1 {name=l_PS2_B sig_type=std_logic lab=VDD}
T {latch} 780 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=NL1
l=0.20u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 320 0 0 {name=l_NL1_G sig_type=std_logic lab=SLB}
N 880 290 880 260 {lab=SL}
C {devices/lab_pin.sym} 880 260 0 1 {name=l_NL1_D sig_type=std_logic lab=SL}
N 880 350 880 380 {lab=TAIL}
C {devices/lab_pin.sym} 880 380 0 1 {name=l_NL1_S sig_type=std_logic lab=TAIL}
N 880 320 970 320 {lab=VSS}
C {devices/lab_pin.sym} 970 320 0 1 {name=l_NL1_B sig_type=std_logic lab=VSS}
T {area for offset, sigma near 12 mV} 800 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 520 0 0 {name=NL2
l=0.20u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 520 0 0 {name=l_NL2_G sig_type=std_logic lab=SL}
N 880 490 880 460 {lab=SLB}
C {devices/lab_pin.sym} 880 460 0 1 {name=l_NL2_D sig_type=std_logic lab=SLB}
N 880 550 880 580 {lab=TAIL}
C {devices/lab_pin.sym} 880 580 0 1 {name=l_NL2_S sig_type=std_logic lab=TAIL}
N 880 520 970 520 {lab=VSS}
C {devices/lab_pin.sym} 970 520 0 1 {name=l_NL2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 720 0 0 {name=PL1
l=0.20u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 720 0 0 {name=l_PL1_G sig_type=std_logic lab=SLB}
N 880 690 880 660 {lab=VDD}
C {devices/lab_pin.sym} 880 660 0 1 {name=l_PL1_S sig_type=std_logic lab=VDD}
N 880 750 880 780 {lab=SL}
C {devices/lab_pin.sym} 880 780 0 1 {name=l_PL1_D sig_type=std_logic lab=SL}
N 880 720 970 720 {lab=VDD}
C {devices/lab_pin.sym} 970 720 0 1 {name=l_PL1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 920 0 0 {name=PL2
l=0.20u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 920 0 0 {name=l_PL2_G sig_type=std_logic lab=SL}
N 880 890 880 860 {lab=VDD}
C {devices/lab_pin.sym} 880 860 0 1 {name=l_PL2_S sig_type=std_logic lab=VDD}
N 880 950 880 980 {lab=SLB}
C {devices/lab_pin.sym} 880 980 0 1 {name=l_PL2_D sig_type=std_logic lab=SLB}
N 880 920 970 920 {lab=VDD}
C {devices/lab_pin.sym} 970 920 0 1 {name=l_PL2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1120 0 0 {name=NT
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 1120 0 0 {name=l_NT_G sig_type=std_logic lab=SAE}
N 880 1090 880 1060 {lab=TAIL}
C {devices/lab_pin.sym} 880 1060 0 1 {name=l_NT_D sig_type=std_logic lab=TAIL}
N 880 1150 880 1180 {lab=VSS}
C {devices/lab_pin.sym} 880 1180 0 1 {name=l_NT_S sig_type=std_logic lab=VSS}
N 880 1120 970 1120 {lab=VSS}
C {devices/lab_pin.sym} 970 1120 0 1 {name=l_NT_B sig_type=std_logic lab=VSS}
T {resolve detectors} 1080 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=NK1
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l_NK1_G sig_type=std_logic lab=SL}
N 1180 290 1180 260 {lab=SLN}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l_NK1_D sig_type=std_logic lab=SLN}
N 1180 350 1180 380 {lab=VSS}
C {devices/lab_pin.sym} 1180 380 0 1 {name=l_NK1_S sig_type=std_logic lab=VSS}
N 1180 320 1270 320 {lab=VSS}
C {devices/lab_pin.sym} 1270 320 0 1 {name=l_NK1_B sig_type=std_logic lab=VSS}
T {low threshold, so a node
must fall far to trip} 1100 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 520 0 0 {name=PK1
l=0.25u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l_PK1_G sig_type=std_logic lab=SL}
N 1180 490 1180 460 {lab=VDD}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l_PK1_S sig_type=std_logic lab=VDD}
N 1180 550 1180 580 {lab=SLN}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l_PK1_D sig_type=std_logic lab=SLN}
N 1180 520 1270 520 {lab=VDD}
C {devices/lab_pin.sym} 1270 520 0 1 {name=l_PK1_B sig_type=std_logic lab=VDD}
T {0.6 um against 4 to 5 fF of
wire on SLN; 0.25 um holds its leakage} 1100 594 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 720 0 0 {name=NK2
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l_NK2_G sig_type=std_logic lab=SLB}
N 1180 690 1180 660 {lab=SLBN}
C {devices/lab_pin.sym} 1180 660 0 1 {name=l_NK2_D sig_type=std_logic lab=SLBN}
N 1180 750 1180 780 {lab=VSS}
C {devices/lab_pin.sym} 1180 780 0 1 {name=l_NK2_S sig_type=std_logic lab=VSS}
N 1180 720 1270 720 {lab=VSS}
C {devices/lab_pin.sym} 1270 720 0 1 {name=l_NK2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 920 0 0 {name=PK2
l=0.25u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l_PK2_G sig_type=std_logic lab=SLB}
N 1180 890 1180 860 {lab=VDD}
C {devices/lab_pin.sym} 1180 860 0 1 {name=l_PK2_S sig_type=std_logic lab=VDD}
N 1180 950 1180 980 {lab=SLBN}
C {devices/lab_pin.sym} 1180 980 0 1 {name=l_PK2_D sig_type=std_logic lab=SLBN}
N 1180 920 1270 920 {lab=VDD}
C {devices/lab_pin.sym} 1270 920 0 1 {name=l_PK2_B sig_type=std_logic lab=VDD}
T {0.6 um against 4 to 5 fF of
wire on SLBN; 0.25 um holds its leakage} 1100 994 0 0 0.25 0.25 {layer=11}
T {set while SAE is high, SLB
has fallen and SL is high} 1380 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 320 0 0 {name=NS1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l_NS1_G sig_type=std_logic lab=SAE}
N 1480 290 1480 260 {lab=SETB}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l_NS1_D sig_type=std_logic lab=SETB}
N 1480 350 1480 380 {lab=SX}
C {devices/lab_pin.sym} 1480 380 0 1 {name=l_NS1_S sig_type=std_logic lab=SX}
N 1480 320 1570 320 {lab=VSS}
C {devices/lab_pin.sym} 1570 320 0 1 {name=l_NS1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=NS2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_NS2_G sig_type=std_logic lab=SLBN}
N 1480 490 1480 460 {lab=SX}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l_NS2_D sig_type=std_logic lab=SX}
N 1480 550 1480 580 {lab=SY}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l_NS2_S sig_type=std_logic lab=SY}
N 1480 520 1570 520 {lab=VSS}
C {devices/lab_pin.sym} 1570 520 0 1 {name=l_NS2_B sig_type=std_logic lab=VSS}
T {NS2 and NS3 0.6 um, so SETB falls
sooner; two stay off in standby} 1400 594 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 720 0 0 {name=NS3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 720 0 0 {name=l_NS3_G sig_type=std_logic lab=SL}
N 1480 690 1480 660 {lab=SY}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l_NS3_D sig_type=std_logic lab=SY}
N 1480 750 1480 780 {lab=VSS}
C {devices/lab_pin.sym} 1480 780 0 1 {name=l_NS3_S sig_type=std_logic lab=VSS}
N 1480 720 1570 720 {lab=VSS}
C {devices/lab_pin.sym} 1570 720 0 1 {name=l_NS3_B sig_type=std_logic lab=VSS}
T {SL high as well, so set and
reset never overlap} 1400 794 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 920 0 0 {name=PS3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 920 0 0 {name=l_PS3_G sig_type=std_logic lab=SAE}
N 1480 890 1480 860 {lab=VDD}
C {devices/lab_pin.sym} 1480 860 0 1 {name=l_PS3_S sig_type=std_logic lab=VDD}
N 1480 950 1480 980 {lab=SETB}
C {devices/lab_pin.sym} 1480 980 0 1 {name=l_PS3_D sig_type=std_logic lab=SETB}
N 1480 920 1570 920 {lab=VDD}
C {devices/lab_pin.sym} 1570 920 0 1 {name=l_PS3_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1120 0 0 {name=PS4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 1120 0 0 {name=l_PS4_G sig_type=std_logic lab=SLBN}
N 1480 1090 1480 1060 {lab=VDD}
C {devices/lab_pin.sym} 1480 1060 0 1 {name=l_PS4_S sig_type=std_logic lab=VDD}
N 1480 1150 1480 1180 {lab=SETB}
C {devices/lab_pin.sym} 1480 1180 0 1 {name=l_PS4_D sig_type=std_logic lab=SETB}
N 1480 1120 1570 1120 {lab=VDD}
C {devices/lab_pin.sym} 1570 1120 0 1 {name=l_PS4_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 320 0 0 {name=PS5
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l_PS5_G sig_type=std_logic lab=SL}
N 1780 290 1780 260 {lab=VDD}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l_PS5_S sig_type=std_logic lab=VDD}
N 1780 350 1780 380 {lab=SETB}
C {devices/lab_pin.sym} 1780 380 0 1 {name=l_PS5_D sig_type=std_logic lab=SETB}
N 1780 320 1870 320 {lab=VDD}
C {devices/lab_pin.sym} 1870 320 0 1 {name=l_PS5_B sig_type=std_logic lab=VDD}
T {reset while SAE is high, SL
has fallen and SLB is high} 1980 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 320 0 0 {name=NR1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l_NR1_G sig_type=std_logic lab=SAE}
N 2080 290 2080 260 {lab=RSTB}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l_NR1_D sig_type=std_logic lab=RSTB}
N 2080 350 2080 380 {lab=RX}
C {devices/lab_pin.sym} 2080 380 0 1 {name=l_NR1_S sig_type=std_logic lab=RX}
N 2080 320 2170 320 {lab=VSS}
C {devices/lab_pin.sym} 2170 320 0 1 {name=l_NR1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 520 0 0 {name=NR2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 520 0 0 {name=l_NR2_G sig_type=std_logic lab=SLN}
N 2080 490 2080 460 {lab=RX}
C {devices/lab_pin.sym} 2080 460 0 1 {name=l_NR2_D sig_type=std_logic lab=RX}
N 2080 550 2080 580 {lab=RY}
C {devices/lab_pin.sym} 2080 580 0 1 {name=l_NR2_S sig_type=std_logic lab=RY}
N 2080 520 2170 520 {lab=VSS}
C {devices/lab_pin.sym} 2170 520 0 1 {name=l_NR2_B sig_type=std_logic lab=VSS}
T {NR2 and NR3 0.6 um, so RSTB falls
sooner; two stay off in standby} 2000 594 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 720 0 0 {name=NR3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 720 0 0 {name=l_NR3_G sig_type=std_logic lab=SLB}
N 2080 690 2080 660 {lab=RY}
C {devices/lab_pin.sym} 2080 660 0 1 {name=l_NR3_D sig_type=std_logic lab=RY}
N 2080 750 2080 780 {lab=VSS}
C {devices/lab_pin.sym} 2080 780 0 1 {name=l_NR3_S sig_type=std_logic lab=VSS}
N 2080 720 2170 720 {lab=VSS}
C {devices/lab_pin.sym} 2170 720 0 1 {name=l_NR3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 920 0 0 {name=PR1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 920 0 0 {name=l_PR1_G sig_type=std_logic lab=SAE}
N 2080 890 2080 860 {lab=VDD}
C {devices/lab_pin.sym} 2080 860 0 1 {name=l_PR1_S sig_type=std_logic lab=VDD}
N 2080 950 2080 980 {lab=RSTB}
C {devices/lab_pin.sym} 2080 980 0 1 {name=l_PR1_D sig_type=std_logic lab=RSTB}
N 2080 920 2170 920 {lab=VDD}
C {devices/lab_pin.sym} 2170 920 0 1 {name=l_PR1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1120 0 0 {name=PR2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 1120 0 0 {name=l_PR2_G sig_type=std_logic lab=SLN}
N 2080 1090 2080 1060 {lab=VDD}
C {devices/lab_pin.sym} 2080 1060 0 1 {name=l_PR2_S sig_type=std_logic lab=VDD}
N 2080 1150 2080 1180 {lab=RSTB}
C {devices/lab_pin.sym} 2080 1180 0 1 {name=l_PR2_D sig_type=std_logic lab=RSTB}
N 2080 1120 2170 1120 {lab=VDD}
C {devices/lab_pin.sym} 2170 1120 0 1 {name=l_PR2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 320 0 0 {name=PR3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2340 320 0 0 {name=l_PR3_G sig_type=std_logic lab=SLB}
N 2380 290 2380 260 {lab=VDD}
C {devices/lab_pin.sym} 2380 260 0 1 {name=l_PR3_S sig_type=std_logic lab=VDD}
N 2380 350 2380 380 {lab=RSTB}
C {devices/lab_pin.sym} 2380 380 0 1 {name=l_PR3_D sig_type=std_logic lab=RSTB}
N 2380 320 2470 320 {lab=VDD}
C {devices/lab_pin.sym} 2470 320 0 1 {name=l_PR3_B sig_type=std_logic lab=VDD}
T {output latch, cleared by RST_N} 2580 130 0 0 0.4 0.4 {}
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
l=0.25u
w=0.60u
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
T {long, off while Q is 0} 2600 794 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 920 0 0 {name=PO2
l=0.25u
w=0.15u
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
C {devices/lab_pin.sym} 2640 1120 0 0 {name=l_NO3_G sig_type=std_logic lab=QI}
N 2680 1090 2680 1060 {lab=QIB}
C {devices/lab_pin.sym} 2680 1060 0 1 {name=l_NO3_D sig_type=std_logic lab=QIB}
N 2680 1150 2680 1180 {lab=OX2}
C {devices/lab_pin.sym} 2680 1180 0 1 {name=l_NO3_S sig_type=std_logic lab=OX2}
N 2680 1120 2770 1120 {lab=VSS}
C {devices/lab_pin.sym} 2770 1120 0 1 {name=l_NO3_B sig_type=std_logic lab=VSS}
T {three in series, QI on top
because it comes last} 2600 1194 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 320 0 0 {name=NO4
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 320 0 0 {name=l_NO4_G sig_type=std_logic lab=RSTB}
N 2980 290 2980 260 {lab=OX2}
C {devices/lab_pin.sym} 2980 260 0 1 {name=l_NO4_D sig_type=std_logic lab=OX2}
N 2980 350 2980 380 {lab=OX3}
C {devices/lab_pin.sym} 2980 380 0 1 {name=l_NO4_S sig_type=std_logic lab=OX3}
N 2980 320 3070 320 {lab=VSS}
C {devices/lab_pin.sym} 3070 320 0 1 {name=l_NO4_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 520 0 0 {name=NO5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 520 0 0 {name=l_NO5_G sig_type=std_logic lab=RST_N}
N 2980 490 2980 460 {lab=OX3}
C {devices/lab_pin.sym} 2980 460 0 1 {name=l_NO5_D sig_type=std_logic lab=OX3}
N 2980 550 2980 580 {lab=VSS}
C {devices/lab_pin.sym} 2980 580 0 1 {name=l_NO5_S sig_type=std_logic lab=VSS}
N 2980 520 3070 520 {lab=VSS}
C {devices/lab_pin.sym} 3070 520 0 1 {name=l_NO5_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 720 0 0 {name=PO3
l=0.20u
w=0.80u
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
T {0.2 um and wider, so QIB rises
sooner; off only while Q is 1} 2900 794 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 920 0 0 {name=PO4
l=0.25u
w=0.15u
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
l=0.25u
w=0.15u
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
T {output buffer} 3180 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 320 0 0 {name=NQ2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3240 320 0 0 {name=l_NQ2_G sig_type=std_logic lab=QIB}
N 3280 290 3280 260 {lab=Q}
C {devices/lab_pin.sym} 3280 260 0 1 {name=l_NQ2_D sig_type=std_logic lab=Q}
N 3280 350 3280 380 {lab=VSS}
C {devices/lab_pin.sym} 3280 380 0 1 {name=l_NQ2_S sig_type=std_logic lab=VSS}
N 3280 320 3370 320 {lab=VSS}
C {devices/lab_pin.sym} 3370 320 0 1 {name=l_NQ2_B sig_type=std_logic lab=VSS}
T {a gate input and 20 fF of wire} 3200 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 520 0 0 {name=PQ2
l=0.18u
w=1.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3240 520 0 0 {name=l_PQ2_G sig_type=std_logic lab=QIB}
N 3280 490 3280 460 {lab=VDD}
C {devices/lab_pin.sym} 3280 460 0 1 {name=l_PQ2_S sig_type=std_logic lab=VDD}
N 3280 550 3280 580 {lab=Q}
C {devices/lab_pin.sym} 3280 580 0 1 {name=l_PQ2_D sig_type=std_logic lab=Q}
N 3280 520 3370 520 {lab=VDD}
C {devices/lab_pin.sym} 3370 520 0 1 {name=l_PQ2_B sig_type=std_logic lab=VDD}
T {1.6 by 0.25 um drive on half the
gate area, so QIB moves sooner} 3200 594 0 0 0.25 0.25 {layer=11}
L 4 0 0 3460 0 {}
L 4 0 60 3460 60 {}
T {gwarm_sense.sch  isolated latch sense amplifier and output latch} 20 12 0 0 0.6 0.6 {}
