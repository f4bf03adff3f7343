v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 240 200 0 0 {name=p_WL lab=WL}
C {devices/ipin.sym} 240 240 0 0 {name=p_PA lab=PA}
C {devices/ipin.sym} 240 280 0 0 {name=p_PB lab=PB}
C {devices/ipin.sym} 240 320 0 0 {name=p_EN lab=EN}
C {devices/iopin.sym} 240 360 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 400 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
T {NAND row gate} 480 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=N1
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l_N1_G sig_type=std_logic lab=EN}
N 580 290 580 260 {lab=SELB}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_N1_D sig_type=std_logic lab=SELB}
N 580 350 580 380 {lab=X1}
C {devices/lab_pin.sym} 580 380 0 1 {name=l_N1_S sig_type=std_logic lab=X1}
N 580 320 670 320 {lab=VSS}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_N1_B sig_type=std_logic lab=VSS}
T {enable on top, it arrives last} 500 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=N2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_N2_G sig_type=std_logic lab=PA}
N 580 490 580 460 {lab=X1}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_N2_D sig_type=std_logic lab=X1}
N 580 550 580 580 {lab=X2}
C {devices/lab_pin.sym} 580 580 0 1 {name=l_N2_S sig_type=std_logic lab=X2}
N 580 520 670 520 {lab=VSS}
C {devices/lab_pin.sym} 670 520 0 1 {name=l_N2_B sig_type=std_logic lab=VSS}
T {three in series, so three times wide} 500 594 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 720 0 0 {name=N3
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 720 0 0 {name=l_N3_G sig_type=std_logic lab=PB}
N 580 690 580 660 {lab=X2}
C {devices/lab_pin.sym} 580 660 0 1 {name=l_N3_D sig_type=std_logic lab=X2}
N 580 750 580 780 {lab=VSS}
C {devices/lab_pin.sym} 580 780 0 1 {name=l_N3_S sig_type=std_logic lab=VSS}
N 580 720 670 720 {lab=VSS}
C {devices/lab_pin.sym} 670 720 0 1 {name=l_N3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 320 0 0 {name=P1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 320 0 0 {name=l_P1_G sig_type=std_logic lab=EN}
N 880 290 880 260 {lab=VDD}
C {devices/lab_pin.sym} 880 260 0 1 {name=l_P1_S sig_type=std_logic lab=VDD}
N 880 350 880 380 {lab=SELB}
C {devices/lab_pin.sym} 880 380 0 1 {name=l_P1_D sig_type=std_logic lab=SELB}
N 880 320 970 320 {lab=VDD}
C {devices/lab_pin.sym} 970 320 0 1 {name=l_P1_B sig_type=std_logic lab=VDD}
T {ends the pulse, drives the driver gate} 800 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 520 0 0 {name=P2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 520 0 0 {name=l_P2_G sig_type=std_logic lab=PA}
N 880 490 880 460 {lab=VDD}
C {devices/lab_pin.sym} 880 460 0 1 {name=l_P2_S sig_type=std_logic lab=VDD}
N 880 550 880 580 {lab=SELB}
C {devices/lab_pin.sym} 880 580 0 1 {name=l_P2_D sig_type=std_logic lab=SELB}
N 880 520 970 520 {lab=VDD}
C {devices/lab_pin.sym} 970 520 0 1 {name=l_P2_B sig_type=std_logic lab=VDD}
T {only holds SELB while EN is high} 800 594 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 720 0 0 {name=P3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 720 0 0 {name=l_P3_G sig_type=std_logic lab=PB}
N 880 690 880 660 {lab=VDD}
C {devices/lab_pin.sym} 880 660 0 1 {name=l_P3_S sig_type=std_logic lab=VDD}
N 880 750 880 780 {lab=SELB}
C {devices/lab_pin.sym} 880 780 0 1 {name=l_P3_D sig_type=std_logic lab=SELB}
N 880 720 970 720 {lab=VDD}
C {devices/lab_pin.sym} 970 720 0 1 {name=l_P3_B sig_type=std_logic lab=VDD}
T {word-line driver} 1080 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=N5
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l_N5_G sig_type=std_logic lab=SELB}
N 1180 290 1180 260 {lab=WL}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l_N5_D sig_type=std_logic lab=WL}
N 1180 350 1180 380 {lab=VSS}
C {devices/lab_pin.sym} 1180 380 0 1 {name=l_N5_S sig_type=std_logic lab=VSS}
N 1180 320 1270 320 {lab=VSS}
C {devices/lab_pin.sym} 1270 320 0 1 {name=l_N5_B sig_type=std_logic lab=VSS}
T {32 pass gates and the wire} 1100 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 520 0 0 {name=P5
l=0.18u
w=1.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l_P5_G sig_type=std_logic lab=SELB}
N 1180 490 1180 460 {lab=VDD}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l_P5_S sig_type=std_logic lab=VDD}
N 1180 550 1180 580 {lab=WL}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l_P5_D sig_type=std_logic lab=WL}
N 1180 520 1270 520 {lab=VDD}
C {devices/lab_pin.sym} 1270 520 0 1 {name=l_P5_B sig_type=std_logic lab=VDD}
T {long, off in standby} 1100 594 0 0 0.25 0.25 {layer=11}
L 4 0 0 1460 0 {}
L 4 0 60 1460 60 {}
T {gwarm_rowdec_row.sch  NAND row gate and word-line driver} 20 12 0 0 0.6 0.6 {}
