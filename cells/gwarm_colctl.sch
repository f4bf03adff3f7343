v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 240 200 0 0 {name=p_PCH_N lab=PCH_N}
C {devices/ipin.sym} 240 240 0 0 {name=p_WDE lab=WDE}
C {devices/ipin.sym} 240 280 0 0 {name=p_ISOE lab=ISOE}
C {devices/ipin.sym} 240 320 0 0 {name=p_CLK lab=CLK}
C {devices/opin.sym} 240 360 0 0 {name=p_PCL lab=PCL}
C {devices/opin.sym} 240 400 0 0 {name=p_WENB lab=WENB}
C {devices/opin.sym} 240 440 0 0 {name=p_WEN lab=WEN}
C {devices/opin.sym} 240 480 0 0 {name=p_ISOG lab=ISOG}
C {devices/opin.sym} 240 520 0 0 {name=p_CKB lab=CKB}
C {devices/iopin.sym} 240 560 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 600 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
T {precharge buffer} 480 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=NB1
l=0.13u
w=0.60u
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
T {off in standby, kept small} 500 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 520 0 0 {name=PB1
l=0.13u
w=2.00u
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
w=4.00u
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
T {turns the precharge on} 500 794 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 920 0 0 {name=PB2
l=0.25u
w=5.00u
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
T {long, off in standby,
40 um of precharge gate
and the wire} 500 994 0 0 0.25 0.25 {layer=11}
T {write enable, WDE
while PCH_N is high} 780 130 0 0 0.4 0.4 {}
T {wide, so the bit line is low before
the word line rises, with the 16
column cells' wiring on WENB and WEN.
Both off in standby, a stack leaks little} 800 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=NW1
l=0.13u
w=6.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 320 0 0 {name=l_NW1_G sig_type=std_logic lab=WDE}
N 880 290 880 260 {lab=WENB}
C {devices/lab_pin.sym} 880 260 0 1 {name=l_NW1_D sig_type=std_logic lab=WENB}
N 880 350 880 380 {lab=WX}
C {devices/lab_pin.sym} 880 380 0 1 {name=l_NW1_S sig_type=std_logic lab=WX}
N 880 320 970 320 {lab=VSS}
C {devices/lab_pin.sym} 970 320 0 1 {name=l_NW1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 520 0 0 {name=NW2
l=0.13u
w=6.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 520 0 0 {name=l_NW2_G sig_type=std_logic lab=PCH_N}
N 880 490 880 460 {lab=WX}
C {devices/lab_pin.sym} 880 460 0 1 {name=l_NW2_D sig_type=std_logic lab=WX}
N 880 550 880 580 {lab=VSS}
C {devices/lab_pin.sym} 880 580 0 1 {name=l_NW2_S sig_type=std_logic lab=VSS}
N 880 520 970 520 {lab=VSS}
C {devices/lab_pin.sym} 970 520 0 1 {name=l_NW2_B sig_type=std_logic lab=VSS}
T {PCH_N rather than PCL, so the
write path waits for no
precharge buffer} 800 594 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 720 0 0 {name=PW1
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 720 0 0 {name=l_PW1_G sig_type=std_logic lab=WDE}
N 880 690 880 660 {lab=VDD}
C {devices/lab_pin.sym} 880 660 0 1 {name=l_PW1_S sig_type=std_logic lab=VDD}
N 880 750 880 780 {lab=WENB}
C {devices/lab_pin.sym} 880 780 0 1 {name=l_PW1_D sig_type=std_logic lab=WENB}
N 880 720 970 720 {lab=VDD}
C {devices/lab_pin.sym} 970 720 0 1 {name=l_PW1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 920 0 0 {name=PW2
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 920 0 0 {name=l_PW2_G sig_type=std_logic lab=PCH_N}
N 880 890 880 860 {lab=VDD}
C {devices/lab_pin.sym} 880 860 0 1 {name=l_PW2_S sig_type=std_logic lab=VDD}
N 880 950 880 980 {lab=WENB}
C {devices/lab_pin.sym} 880 980 0 1 {name=l_PW2_D sig_type=std_logic lab=WENB}
N 880 920 970 920 {lab=VDD}
C {devices/lab_pin.sym} 970 920 0 1 {name=l_PW2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1120 0 0 {name=NE1
l=0.13u
w=2.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 1120 0 0 {name=l_NE1_G sig_type=std_logic lab=WENB}
N 880 1090 880 1060 {lab=WEN}
C {devices/lab_pin.sym} 880 1060 0 1 {name=l_NE1_D sig_type=std_logic lab=WEN}
N 880 1150 880 1180 {lab=VSS}
C {devices/lab_pin.sym} 880 1180 0 1 {name=l_NE1_S sig_type=std_logic lab=VSS}
N 880 1120 970 1120 {lab=VSS}
C {devices/lab_pin.sym} 970 1120 0 1 {name=l_NE1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 320 0 0 {name=PE1
l=0.25u
w=6.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l_PE1_G sig_type=std_logic lab=WENB}
N 1180 290 1180 260 {lab=VDD}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l_PE1_S sig_type=std_logic lab=VDD}
N 1180 350 1180 380 {lab=WEN}
C {devices/lab_pin.sym} 1180 380 0 1 {name=l_PE1_D sig_type=std_logic lab=WEN}
N 1180 320 1270 320 {lab=VDD}
C {devices/lab_pin.sym} 1270 320 0 1 {name=l_PE1_B sig_type=std_logic lab=VDD}
T {long, off in standby, supplies
the driver gates of 16 columns} 1100 394 0 0 0.25 0.25 {layer=11}
T {isolation control,
open while ISOE and
WDE are low} 1380 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 320 0 0 {name=NI1
l=0.13u
w=2.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l_NI1_G sig_type=std_logic lab=ISOE}
N 1480 290 1480 260 {lab=ISOO}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l_NI1_D sig_type=std_logic lab=ISOO}
N 1480 350 1480 380 {lab=VSS}
C {devices/lab_pin.sym} 1480 380 0 1 {name=l_NI1_S sig_type=std_logic lab=VSS}
N 1480 320 1570 320 {lab=VSS}
C {devices/lab_pin.sym} 1570 320 0 1 {name=l_NI1_B sig_type=std_logic lab=VSS}
T {closes the isolation on ISOE,
wide for the lead over SAE} 1400 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=NI2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_NI2_G sig_type=std_logic lab=WDE}
N 1480 490 1480 460 {lab=ISOO}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l_NI2_D sig_type=std_logic lab=ISOO}
N 1480 550 1480 580 {lab=VSS}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l_NI2_S sig_type=std_logic lab=VSS}
N 1480 520 1570 520 {lab=VSS}
C {devices/lab_pin.sym} 1570 520 0 1 {name=l_NI2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 720 0 0 {name=PI1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 720 0 0 {name=l_PI1_G sig_type=std_logic lab=ISOE}
N 1480 690 1480 660 {lab=VDD}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l_PI1_S sig_type=std_logic lab=VDD}
N 1480 750 1480 780 {lab=ISOM}
C {devices/lab_pin.sym} 1480 780 0 1 {name=l_PI1_D sig_type=std_logic lab=ISOM}
N 1480 720 1570 720 {lab=VDD}
C {devices/lab_pin.sym} 1570 720 0 1 {name=l_PI1_B sig_type=std_logic lab=VDD}
T {reopening is not timed,
small to keep ISOE and
ISOO light} 1400 794 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 920 0 0 {name=PI2
l=0.13u
w=1.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 920 0 0 {name=l_PI2_G sig_type=std_logic lab=WDE}
N 1480 890 1480 860 {lab=ISOM}
C {devices/lab_pin.sym} 1480 860 0 1 {name=l_PI2_S sig_type=std_logic lab=ISOM}
N 1480 950 1480 980 {lab=ISOO}
C {devices/lab_pin.sym} 1480 980 0 1 {name=l_PI2_D sig_type=std_logic lab=ISOO}
N 1480 920 1570 920 {lab=VDD}
C {devices/lab_pin.sym} 1570 920 0 1 {name=l_PI2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1120 0 0 {name=NI3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 1120 0 0 {name=l_NI3_G sig_type=std_logic lab=ISOO}
N 1480 1090 1480 1060 {lab=ISOG}
C {devices/lab_pin.sym} 1480 1060 0 1 {name=l_NI3_D sig_type=std_logic lab=ISOG}
N 1480 1150 1480 1180 {lab=VSS}
C {devices/lab_pin.sym} 1480 1180 0 1 {name=l_NI3_S sig_type=std_logic lab=VSS}
N 1480 1120 1570 1120 {lab=VSS}
C {devices/lab_pin.sym} 1570 1120 0 1 {name=l_NI3_B sig_type=std_logic lab=VSS}
T {reopens the isolation after
the read, small so ISOO is light} 1400 1194 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 320 0 0 {name=PI3
l=0.25u
w=9.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l_PI3_G sig_type=std_logic lab=ISOO}
N 1780 290 1780 260 {lab=VDD}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l_PI3_S sig_type=std_logic lab=VDD}
N 1780 350 1780 380 {lab=ISOG}
C {devices/lab_pin.sym} 1780 380 0 1 {name=l_PI3_D sig_type=std_logic lab=ISOG}
N 1780 320 1870 320 {lab=VDD}
C {devices/lab_pin.sym} 1870 320 0 1 {name=l_PI3_B sig_type=std_logic lab=VDD}
T {0.25 um, off in standby, leaks the
share back that the wide NAND takes,
32 isolation gates and the wire} 1700 394 0 0 0.25 0.25 {layer=11}
T {clock buffer for the
data-in latches} 1980 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 320 0 0 {name=NC1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l_NC1_G sig_type=std_logic lab=CLK}
N 2080 290 2080 260 {lab=CKB}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l_NC1_D sig_type=std_logic lab=CKB}
N 2080 350 2080 380 {lab=VSS}
C {devices/lab_pin.sym} 2080 380 0 1 {name=l_NC1_S sig_type=std_logic lab=VSS}
N 2080 320 2170 320 {lab=VSS}
C {devices/lab_pin.sym} 2170 320 0 1 {name=l_NC1_B sig_type=std_logic lab=VSS}
T {off in standby, closes
16 latches at the rising edge} 2000 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 520 0 0 {name=PC1
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2040 520 0 0 {name=l_PC1_G sig_type=std_logic lab=CLK}
N 2080 490 2080 460 {lab=VDD}
C {devices/lab_pin.sym} 2080 460 0 1 {name=l_PC1_S sig_type=std_logic lab=VDD}
N 2080 550 2080 580 {lab=CKB}
C {devices/lab_pin.sym} 2080 580 0 1 {name=l_PC1_D sig_type=std_logic lab=CKB}
N 2080 520 2170 520 {lab=VDD}
C {devices/lab_pin.sym} 2170 520 0 1 {name=l_PC1_B sig_type=std_logic lab=VDD}
L 4 0 0 2260 0 {}
L 4 0 60 2260 60 {}
T {gwarm_colctl.sch  column control shared by the 16 columns} 20 12 0 0 0.6 0.6 {}
