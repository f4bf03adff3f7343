v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 240 200 0 0 {name=p_BL lab=BL}
C {devices/iopin.sym} 240 240 0 0 {name=p_BLB lab=BLB}
C {devices/ipin.sym} 240 280 0 0 {name=p_PCH_N lab=PCH_N}
C {devices/ipin.sym} 240 320 0 0 {name=p_WDE lab=WDE}
C {devices/ipin.sym} 240 360 0 0 {name=p_CLK lab=CLK}
C {devices/ipin.sym} 240 400 0 0 {name=p_D lab=D}
C {devices/iopin.sym} 240 440 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 480 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=NB1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l_NB1_G sig_type=std_logic lab=PCH_N}
N 580 290 580 260 {lab=PCB}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_NB1_D sig_type=std_logic lab=PCB}
N 580 350 580 380 {lab=VSS}
C {devices/lab_pin.sym} 580 380 0 1 {name=l_NB1_S sig_type=std_logic lab=VSS}
N 580 320 670 320 {lab=VSS}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_NB1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 520 0 0 {name=PB1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_PB1_G sig_type=std_logic lab=PCH_N}
N 580 490 580 460 {lab=VDD}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_PB1_S sig_type=std_logic lab=VDD}
N 580 550 580 580 {lab=PCB}
C {devices/lab_pin.sym} 580 580 0 1 {name=l_PB1_D sig_type=std_logic lab=PCB}
N 580 520 670 520 {lab=VDD}
C {devices/lab_pin.sym} 670 520 0 1 {name=l_PB1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 720 0 0 {name=NB2
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 720 0 0 {name=l_NB2_G sig_type=std_logic lab=PCB}
N 580 690 580 660 {lab=PCL}
C {devices/lab_pin.sym} 580 660 0 1 {name=l_NB2_D sig_type=std_logic lab=PCL}
N 580 750 580 780 {lab=VSS}
C {devices/lab_pin.sym} 580 780 0 1 {name=l_NB2_S sig_type=std_logic lab=VSS}
N 580 720 670 720 {lab=VSS}
C {devices/lab_pin.sym} 670 720 0 1 {name=l_NB2_B sig_type=std_logic lab=VSS}
T {three precharge gates} 500 794 0 0 0.25 0.25 {layer=11}
T {long, off in standby} 500 964 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 920 0 0 {name=PB2
l=0.18u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 920 0 0 {name=l_PB2_G sig_type=std_logic lab=PCB}
N 580 890 580 860 {lab=VDD}
C {devices/lab_pin.sym} 580 860 0 1 {name=l_PB2_S sig_type=std_logic lab=VDD}
N 580 950 580 980 {lab=PCL}
C {devices/lab_pin.sym} 580 980 0 1 {name=l_PB2_D sig_type=std_logic lab=PCL}
N 580 920 670 920 {lab=VDD}
C {devices/lab_pin.sym} 670 920 0 1 {name=l_PB2_B sig_type=std_logic lab=VDD}
T {precharge buffer} 480 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 320 0 0 {name=PP1
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 320 0 0 {name=l_PP1_G sig_type=std_logic lab=PCL}
N 880 290 880 260 {lab=VDD}
C {devices/lab_pin.sym} 880 260 0 1 {name=l_PP1_S sig_type=std_logic lab=VDD}
N 880 350 880 380 {lab=BL}
C {devices/lab_pin.sym} 880 380 0 1 {name=l_PP1_D sig_type=std_logic lab=BL}
N 880 320 970 320 {lab=VDD}
C {devices/lab_pin.sym} 970 320 0 1 {name=l_PP1_B sig_type=std_logic lab=VDD}
T {restores 40 fF well inside 3 ns} 800 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 520 0 0 {name=PP2
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 520 0 0 {name=l_PP2_G sig_type=std_logic lab=PCL}
N 880 490 880 460 {lab=VDD}
C {devices/lab_pin.sym} 880 460 0 1 {name=l_PP2_S sig_type=std_logic lab=VDD}
N 880 550 880 580 {lab=BLB}
C {devices/lab_pin.sym} 880 580 0 1 {name=l_PP2_D sig_type=std_logic lab=BLB}
N 880 520 970 520 {lab=VDD}
C {devices/lab_pin.sym} 970 520 0 1 {name=l_PP2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 720 0 0 {name=PEQ
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 720 0 0 {name=l_PEQ_G sig_type=std_logic lab=PCL}
N 880 690 880 660 {lab=BLB}
C {devices/lab_pin.sym} 880 660 0 1 {name=l_PEQ_S sig_type=std_logic lab=BLB}
N 880 750 880 780 {lab=BL}
C {devices/lab_pin.sym} 880 780 0 1 {name=l_PEQ_D sig_type=std_logic lab=BL}
N 880 720 970 720 {lab=VDD}
C {devices/lab_pin.sym} 970 720 0 1 {name=l_PEQ_B sig_type=std_logic lab=VDD}
T {precharge and
equalise} 780 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=NC1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l_NC1_G sig_type=std_logic lab=CLK}
N 1180 290 1180 260 {lab=CKB}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l_NC1_D sig_type=std_logic lab=CKB}
N 1180 350 1180 380 {lab=VSS}
C {devices/lab_pin.sym} 1180 380 0 1 {name=l_NC1_S sig_type=std_logic lab=VSS}
N 1180 320 1270 320 {lab=VSS}
C {devices/lab_pin.sym} 1270 320 0 1 {name=l_NC1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 520 0 0 {name=PC1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l_PC1_G sig_type=std_logic lab=CLK}
N 1180 490 1180 460 {lab=VDD}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l_PC1_S sig_type=std_logic lab=VDD}
N 1180 550 1180 580 {lab=CKB}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l_PC1_D sig_type=std_logic lab=CKB}
N 1180 520 1270 520 {lab=VDD}
C {devices/lab_pin.sym} 1270 520 0 1 {name=l_PC1_B sig_type=std_logic lab=VDD}
T {clock buffer} 1080 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 320 0 0 {name=NT1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l_NT1_G sig_type=std_logic lab=CKB}
N 1480 290 1480 260 {lab=D}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l_NT1_D sig_type=std_logic lab=D}
N 1480 350 1480 380 {lab=DL}
C {devices/lab_pin.sym} 1480 380 0 1 {name=l_NT1_S sig_type=std_logic lab=DL}
N 1480 320 1570 320 {lab=VSS}
C {devices/lab_pin.sym} 1570 320 0 1 {name=l_NT1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 0 0 {name=PT1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_PT1_G sig_type=std_logic lab=CLK}
N 1480 490 1480 460 {lab=DL}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l_PT1_S sig_type=std_logic lab=DL}
N 1480 550 1480 580 {lab=D}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l_PT1_D sig_type=std_logic lab=D}
N 1480 520 1570 520 {lab=VDD}
C {devices/lab_pin.sym} 1570 520 0 1 {name=l_PT1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 720 0 0 {name=NL1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 720 0 0 {name=l_NL1_G sig_type=std_logic lab=DL}
N 1480 690 1480 660 {lab=DLB}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l_NL1_D sig_type=std_logic lab=DLB}
N 1480 750 1480 780 {lab=VSS}
C {devices/lab_pin.sym} 1480 780 0 1 {name=l_NL1_S sig_type=std_logic lab=VSS}
N 1480 720 1570 720 {lab=VSS}
C {devices/lab_pin.sym} 1570 720 0 1 {name=l_NL1_B sig_type=std_logic lab=VSS}
T {long PMOS for standby leakage, minimum NMOS because a long one leaks more here} 1400 794 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 920 0 0 {name=PL1
l=0.50u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 920 0 0 {name=l_PL1_G sig_type=std_logic lab=DL}
N 1480 890 1480 860 {lab=VDD}
C {devices/lab_pin.sym} 1480 860 0 1 {name=l_PL1_S sig_type=std_logic lab=VDD}
N 1480 950 1480 980 {lab=DLB}
C {devices/lab_pin.sym} 1480 980 0 1 {name=l_PL1_D sig_type=std_logic lab=DLB}
N 1480 920 1570 920 {lab=VDD}
C {devices/lab_pin.sym} 1570 920 0 1 {name=l_PL1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1120 0 0 {name=NL2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 1120 0 0 {name=l_NL2_G sig_type=std_logic lab=DLB}
N 1480 1090 1480 1060 {lab=DF}
C {devices/lab_pin.sym} 1480 1060 0 1 {name=l_NL2_D sig_type=std_logic lab=DF}
N 1480 1150 1480 1180 {lab=VSS}
C {devices/lab_pin.sym} 1480 1180 0 1 {name=l_NL2_S sig_type=std_logic lab=VSS}
N 1480 1120 1570 1120 {lab=VSS}
C {devices/lab_pin.sym} 1570 1120 0 1 {name=l_NL2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 320 0 0 {name=PL2
l=0.50u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l_PL2_G sig_type=std_logic lab=DLB}
N 1780 290 1780 260 {lab=VDD}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l_PL2_S sig_type=std_logic lab=VDD}
N 1780 350 1780 380 {lab=DF}
C {devices/lab_pin.sym} 1780 380 0 1 {name=l_PL2_D sig_type=std_logic lab=DF}
N 1780 320 1870 320 {lab=VDD}
C {devices/lab_pin.sym} 1870 320 0 1 {name=l_PL2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 520 0 0 {name=NT2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l_NT2_G sig_type=std_logic lab=CLK}
N 1780 490 1780 460 {lab=DF}
C {devices/lab_pin.sym} 1780 460 0 1 {name=l_NT2_D sig_type=std_logic lab=DF}
N 1780 550 1780 580 {lab=DL}
C {devices/lab_pin.sym} 1780 580 0 1 {name=l_NT2_S sig_type=std_logic lab=DL}
N 1780 520 1870 520 {lab=VSS}
C {devices/lab_pin.sym} 1870 520 0 1 {name=l_NT2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 720 0 0 {name=PT2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 720 0 0 {name=l_PT2_G sig_type=std_logic lab=CKB}
N 1780 690 1780 660 {lab=DL}
C {devices/lab_pin.sym} 1780 660 0 1 {name=l_PT2_S sig_type=std_logic lab=DL}
N 1780 750 1780 780 {lab=DF}
C {devices/lab_pin.sym} 1780 780 0 1 {name=l_PT2_D sig_type=std_logic lab=DF}
N 1780 720 1870 720 {lab=VDD}
C {devices/lab_pin.sym} 1870 720 0 1 {name=l_PT2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 920 0 0 {name=NL3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 920 0 0 {name=l_NL3_G sig_type=std_logic lab=DLB}
N 1780 890 1780 860 {lab=DLI}
C {devices/lab_pin.sym} 1780 860 0 1 {name=l_NL3_D sig_type=std_logic lab=DLI}
N 1780 950 1780 980 {lab=VSS}
C {devices/lab_pin.sym} 1780 980 0 1 {name=l_NL3_S sig_type=std_logic lab=VSS}
N 1780 920 1870 920 {lab=VSS}
C {devices/lab_pin.sym} 1870 920 0 1 {name=l_NL3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1120 0 0 {name=PL3
l=0.50u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 1120 0 0 {name=l_PL3_G sig_type=std_logic lab=DLB}
N 1780 1090 1780 1060 {lab=VDD}
C {devices/lab_pin.sym} 1780 1060 0 1 {name=l_PL3_S sig_type=std_logic lab=VDD}
N 1780 1150 1780 1180 {lab=DLI}
C {devices/lab_pin.sym} 1780 1180 0 1 {name=l_PL3_D sig_type=std_logic lab=DLI}
N 1780 1120 1870 1120 {lab=VDD}
C {devices/lab_pin.sym} 1870 1120 0 1 {name=l_PL3_B sig_type=std_logic lab=VDD}
T {data-in latch, transparent while CLK is low} 1380 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 320 0 0 {name=NW1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l_NW1_G sig_type=std_logic lab=WDE}
N 2080 290 2080 260 {lab=WENB}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l_NW1_D sig_type=std_logic lab=WENB}
N 2080 350 2080 380 {lab=WX}
C {devices/lab_pin.sym} 2080 380 0 1 {name=l_NW1_S sig_type=std_logic lab=WX}
N 2080 320 2170 320 {lab=VSS}
C {devices/lab_pin.sym} 2170 320 0 1 {name=l_NW1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 520 0 0 {name=NW2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 520 0 0 {name=l_NW2_G sig_type=std_logic lab=PCL}
N 2080 490 2080 460 {lab=WX}
C {devices/lab_pin.sym} 2080 460 0 1 {name=l_NW2_D sig_type=std_logic lab=WX}
N 2080 550 2080 580 {lab=VSS}
C {devices/lab_pin.sym} 2080 580 0 1 {name=l_NW2_S sig_type=std_logic lab=VSS}
N 2080 520 2170 520 {lab=VSS}
C {devices/lab_pin.sym} 2170 520 0 1 {name=l_NW2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 720 0 0 {name=PW1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 720 0 0 {name=l_PW1_G sig_type=std_logic lab=WDE}
N 2080 690 2080 660 {lab=VDD}
C {devices/lab_pin.sym} 2080 660 0 1 {name=l_PW1_S sig_type=std_logic lab=VDD}
N 2080 750 2080 780 {lab=WENB}
C {devices/lab_pin.sym} 2080 780 0 1 {name=l_PW1_D sig_type=std_logic lab=WENB}
N 2080 720 2170 720 {lab=VDD}
C {devices/lab_pin.sym} 2170 720 0 1 {name=l_PW1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 920 0 0 {name=PW2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 920 0 0 {name=l_PW2_G sig_type=std_logic lab=PCL}
N 2080 890 2080 860 {lab=VDD}
C {devices/lab_pin.sym} 2080 860 0 1 {name=l_PW2_S sig_type=std_logic lab=VDD}
N 2080 950 2080 980 {lab=WENB}
C {devices/lab_pin.sym} 2080 980 0 1 {name=l_PW2_D sig_type=std_logic lab=WENB}
N 2080 920 2170 920 {lab=VDD}
C {devices/lab_pin.sym} 2170 920 0 1 {name=l_PW2_B sig_type=std_logic lab=VDD}
T {write enable, WDE
while precharge is
off} 1980 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 320 0 0 {name=NG1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2340 320 0 0 {name=l_NG1_G sig_type=std_logic lab=WENB}
N 2380 290 2380 260 {lab=GBL}
C {devices/lab_pin.sym} 2380 260 0 1 {name=l_NG1_D sig_type=std_logic lab=GBL}
N 2380 350 2380 380 {lab=VSS}
C {devices/lab_pin.sym} 2380 380 0 1 {name=l_NG1_S sig_type=std_logic lab=VSS}
N 2380 320 2470 320 {lab=VSS}
C {devices/lab_pin.sym} 2470 320 0 1 {name=l_NG1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 520 0 0 {name=NG2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2340 520 0 0 {name=l_NG2_G sig_type=std_logic lab=DLI}
N 2380 490 2380 460 {lab=GBL}
C {devices/lab_pin.sym} 2380 460 0 1 {name=l_NG2_D sig_type=std_logic lab=GBL}
N 2380 550 2380 580 {lab=VSS}
C {devices/lab_pin.sym} 2380 580 0 1 {name=l_NG2_S sig_type=std_logic lab=VSS}
N 2380 520 2470 520 {lab=VSS}
C {devices/lab_pin.sym} 2470 520 0 1 {name=l_NG2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 720 0 0 {name=PG1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2340 720 0 0 {name=l_PG1_G sig_type=std_logic lab=WENB}
N 2380 690 2380 660 {lab=VDD}
C {devices/lab_pin.sym} 2380 660 0 1 {name=l_PG1_S sig_type=std_logic lab=VDD}
N 2380 750 2380 780 {lab=GBLM}
C {devices/lab_pin.sym} 2380 780 0 1 {name=l_PG1_D sig_type=std_logic lab=GBLM}
N 2380 720 2470 720 {lab=VDD}
C {devices/lab_pin.sym} 2470 720 0 1 {name=l_PG1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 920 0 0 {name=PG2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2340 920 0 0 {name=l_PG2_G sig_type=std_logic lab=DLI}
N 2380 890 2380 860 {lab=GBLM}
C {devices/lab_pin.sym} 2380 860 0 1 {name=l_PG2_S sig_type=std_logic lab=GBLM}
N 2380 950 2380 980 {lab=GBL}
C {devices/lab_pin.sym} 2380 980 0 1 {name=l_PG2_D sig_type=std_logic lab=GBL}
N 2380 920 2470 920 {lab=VDD}
C {devices/lab_pin.sym} 2470 920 0 1 {name=l_PG2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1120 0 0 {name=NG3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2340 1120 0 0 {name=l_NG3_G sig_type=std_logic lab=WENB}
N 2380 1090 2380 1060 {lab=GBLB}
C {devices/lab_pin.sym} 2380 1060 0 1 {name=l_NG3_D sig_type=std_logic lab=GBLB}
N 2380 1150 2380 1180 {lab=VSS}
C {devices/lab_pin.sym} 2380 1180 0 1 {name=l_NG3_S sig_type=std_logic lab=VSS}
N 2380 1120 2470 1120 {lab=VSS}
C {devices/lab_pin.sym} 2470 1120 0 1 {name=l_NG3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 320 0 0 {name=NG4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2640 320 0 0 {name=l_NG4_G sig_type=std_logic lab=DLB}
N 2680 290 2680 260 {lab=GBLB}
C {devices/lab_pin.sym} 2680 260 0 1 {name=l_NG4_D sig_type=std_logic lab=GBLB}
N 2680 350 2680 380 {lab=VSS}
C {devices/lab_pin.sym} 2680 380 0 1 {name=l_NG4_S sig_type=std_logic lab=VSS}
N 2680 320 2770 320 {lab=VSS}
C {devices/lab_pin.sym} 2770 320 0 1 {name=l_NG4_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 520 0 0 {name=PG3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2640 520 0 0 {name=l_PG3_G sig_type=std_logic lab=WENB}
N 2680 490 2680 460 {lab=VDD}
C {devices/lab_pin.sym} 2680 460 0 1 {name=l_PG3_S sig_type=std_logic lab=VDD}
N 2680 550 2680 580 {lab=GBBM}
C {devices/lab_pin.sym} 2680 580 0 1 {name=l_PG3_D sig_type=std_logic lab=GBBM}
N 2680 520 2770 520 {lab=VDD}
C {devices/lab_pin.sym} 2770 520 0 1 {name=l_PG3_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 720 0 0 {name=PG4
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2640 720 0 0 {name=l_PG4_G sig_type=std_logic lab=DLB}
N 2680 690 2680 660 {lab=GBBM}
C {devices/lab_pin.sym} 2680 660 0 1 {name=l_PG4_S sig_type=std_logic lab=GBBM}
N 2680 750 2680 780 {lab=GBLB}
C {devices/lab_pin.sym} 2680 780 0 1 {name=l_PG4_D sig_type=std_logic lab=GBLB}
N 2680 720 2770 720 {lab=VDD}
C {devices/lab_pin.sym} 2770 720 0 1 {name=l_PG4_B sig_type=std_logic lab=VDD}
T {driver gates, zero on BL and one on BLB} 2280 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 320 0 0 {name=NDL
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 320 0 0 {name=l_NDL_G sig_type=std_logic lab=GBL}
N 2980 290 2980 260 {lab=BL}
C {devices/lab_pin.sym} 2980 260 0 1 {name=l_NDL_D sig_type=std_logic lab=BL}
N 2980 350 2980 380 {lab=VSS}
C {devices/lab_pin.sym} 2980 380 0 1 {name=l_NDL_S sig_type=std_logic lab=VSS}
N 2980 320 3070 320 {lab=VSS}
C {devices/lab_pin.sym} 3070 320 0 1 {name=l_NDL_B sig_type=std_logic lab=VSS}
T {40 fF to ground in 0.15 ns at ss} 2900 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 520 0 0 {name=NDR
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 520 0 0 {name=l_NDR_G sig_type=std_logic lab=GBLB}
N 2980 490 2980 460 {lab=BLB}
C {devices/lab_pin.sym} 2980 460 0 1 {name=l_NDR_D sig_type=std_logic lab=BLB}
N 2980 550 2980 580 {lab=VSS}
C {devices/lab_pin.sym} 2980 580 0 1 {name=l_NDR_S sig_type=std_logic lab=VSS}
N 2980 520 3070 520 {lab=VSS}
C {devices/lab_pin.sym} 3070 520 0 1 {name=l_NDR_B sig_type=std_logic lab=VSS}
T {write drivers} 2880 130 0 0 0.4 0.4 {}
L 4 0 0 3260 0 {}
L 4 0 60 3260 60 {}
T {gwarm_colio.sch  precharge, data-in latch and write driver} 20 12 0 0 0.6 0.6 {}
