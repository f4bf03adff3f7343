v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 240 200 0 0 {name=p_Y lab=Y}
C {devices/ipin.sym} 240 240 0 0 {name=p_SEL lab=SEL}
C {devices/ipin.sym} 240 280 0 0 {name=p_A lab=A}
C {devices/ipin.sym} 240 320 0 0 {name=p_B lab=B}
C {devices/iopin.sym} 240 360 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 400 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=NI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l_NI_G sig_type=std_logic lab=SEL}
N 580 290 580 260 {lab=SELB}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_NI_D sig_type=std_logic lab=SELB}
N 580 350 580 380 {lab=VSS}
C {devices/lab_pin.sym} 580 380 0 1 {name=l_NI_S sig_type=std_logic lab=VSS}
N 580 320 670 320 {lab=VSS}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_NI_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 520 0 0 {name=PI
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_PI_G sig_type=std_logic lab=SEL}
N 580 490 580 460 {lab=VDD}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_PI_S sig_type=std_logic lab=VDD}
N 580 550 580 580 {lab=SELB}
C {devices/lab_pin.sym} 580 580 0 1 {name=l_PI_D sig_type=std_logic lab=SELB}
N 580 520 670 520 {lab=VDD}
C {devices/lab_pin.sym} 670 520 0 1 {name=l_PI_B sig_type=std_logic lab=VDD}
T {select complement} 480 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=N1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 320 0 0 {name=l_N1_G sig_type=std_logic lab=A}
N 880 290 880 260 {lab=YA}
C {devices/lab_pin.sym} 880 260 0 1 {name=l_N1_D sig_type=std_logic lab=YA}
N 880 350 880 380 {lab=NA1}
C {devices/lab_pin.sym} 880 380 0 1 {name=l_N1_S sig_type=std_logic lab=NA1}
N 880 320 970 320 {lab=VSS}
C {devices/lab_pin.sym} 970 320 0 1 {name=l_N1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 520 0 0 {name=N2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 520 0 0 {name=l_N2_G sig_type=std_logic lab=SELB}
N 880 490 880 460 {lab=NA1}
C {devices/lab_pin.sym} 880 460 0 1 {name=l_N2_D sig_type=std_logic lab=NA1}
N 880 550 880 580 {lab=VSS}
C {devices/lab_pin.sym} 880 580 0 1 {name=l_N2_S sig_type=std_logic lab=VSS}
N 880 520 970 520 {lab=VSS}
C {devices/lab_pin.sym} 970 520 0 1 {name=l_N2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 720 0 0 {name=P1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 720 0 0 {name=l_P1_G sig_type=std_logic lab=A}
N 880 690 880 660 {lab=VDD}
C {devices/lab_pin.sym} 880 660 0 1 {name=l_P1_S sig_type=std_logic lab=VDD}
N 880 750 880 780 {lab=YA}
C {devices/lab_pin.sym} 880 780 0 1 {name=l_P1_D sig_type=std_logic lab=YA}
N 880 720 970 720 {lab=VDD}
C {devices/lab_pin.sym} 970 720 0 1 {name=l_P1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 920 0 0 {name=P2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 920 0 0 {name=l_P2_G sig_type=std_logic lab=SELB}
N 880 890 880 860 {lab=VDD}
C {devices/lab_pin.sym} 880 860 0 1 {name=l_P2_S sig_type=std_logic lab=VDD}
N 880 950 880 980 {lab=YA}
C {devices/lab_pin.sym} 880 980 0 1 {name=l_P2_D sig_type=std_logic lab=YA}
N 880 920 970 920 {lab=VDD}
C {devices/lab_pin.sym} 970 920 0 1 {name=l_P2_B sig_type=std_logic lab=VDD}
T {A leg} 780 130 0 0 0.4 0.4 {}
T {0.60 um, since the code-0 pulse
passes four of these gates} 700 594 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=N3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l_N3_G sig_type=std_logic lab=B}
N 1180 290 1180 260 {lab=YB}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l_N3_D sig_type=std_logic lab=YB}
N 1180 350 1180 380 {lab=NB1}
C {devices/lab_pin.sym} 1180 380 0 1 {name=l_N3_S sig_type=std_logic lab=NB1}
N 1180 320 1270 320 {lab=VSS}
C {devices/lab_pin.sym} 1270 320 0 1 {name=l_N3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 520 0 0 {name=N4
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l_N4_G sig_type=std_logic lab=SEL}
N 1180 490 1180 460 {lab=NB1}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l_N4_D sig_type=std_logic lab=NB1}
N 1180 550 1180 580 {lab=VSS}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l_N4_S sig_type=std_logic lab=VSS}
N 1180 520 1270 520 {lab=VSS}
C {devices/lab_pin.sym} 1270 520 0 1 {name=l_N4_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 720 0 0 {name=P3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l_P3_G sig_type=std_logic lab=B}
N 1180 690 1180 660 {lab=VDD}
C {devices/lab_pin.sym} 1180 660 0 1 {name=l_P3_S sig_type=std_logic lab=VDD}
N 1180 750 1180 780 {lab=YB}
C {devices/lab_pin.sym} 1180 780 0 1 {name=l_P3_D sig_type=std_logic lab=YB}
N 1180 720 1270 720 {lab=VDD}
C {devices/lab_pin.sym} 1270 720 0 1 {name=l_P3_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 920 0 0 {name=P4
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l_P4_G sig_type=std_logic lab=SEL}
N 1180 890 1180 860 {lab=VDD}
C {devices/lab_pin.sym} 1180 860 0 1 {name=l_P4_S sig_type=std_logic lab=VDD}
N 1180 950 1180 980 {lab=YB}
C {devices/lab_pin.sym} 1180 980 0 1 {name=l_P4_D sig_type=std_logic lab=YB}
N 1180 920 1270 920 {lab=VDD}
C {devices/lab_pin.sym} 1270 920 0 1 {name=l_P4_B sig_type=std_logic lab=VDD}
T {B leg} 1080 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 320 0 0 {name=N5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l_N5_G sig_type=std_logic lab=YA}
N 1480 290 1480 260 {lab=Y}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l_N5_D sig_type=std_logic lab=Y}
N 1480 350 1480 380 {lab=NY1}
C {devices/lab_pin.sym} 1480 380 0 1 {name=l_N5_S sig_type=std_logic lab=NY1}
N 1480 320 1570 320 {lab=VSS}
C {devices/lab_pin.sym} 1570 320 0 1 {name=l_N5_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=N6
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_N6_G sig_type=std_logic lab=YB}
N 1480 490 1480 460 {lab=NY1}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l_N6_D sig_type=std_logic lab=NY1}
N 1480 550 1480 580 {lab=VSS}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l_N6_S sig_type=std_logic lab=VSS}
N 1480 520 1570 520 {lab=VSS}
C {devices/lab_pin.sym} 1570 520 0 1 {name=l_N6_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 720 0 0 {name=P5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 720 0 0 {name=l_P5_G sig_type=std_logic lab=YA}
N 1480 690 1480 660 {lab=VDD}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l_P5_S sig_type=std_logic lab=VDD}
N 1480 750 1480 780 {lab=Y}
C {devices/lab_pin.sym} 1480 780 0 1 {name=l_P5_D sig_type=std_logic lab=Y}
N 1480 720 1570 720 {lab=VDD}
C {devices/lab_pin.sym} 1570 720 0 1 {name=l_P5_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 920 0 0 {name=P6
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 920 0 0 {name=l_P6_G sig_type=std_logic lab=YB}
N 1480 890 1480 860 {lab=VDD}
C {devices/lab_pin.sym} 1480 860 0 1 {name=l_P6_S sig_type=std_logic lab=VDD}
N 1480 950 1480 980 {lab=Y}
C {devices/lab_pin.sym} 1480 980 0 1 {name=l_P6_D sig_type=std_logic lab=Y}
N 1480 920 1570 920 {lab=VDD}
C {devices/lab_pin.sym} 1570 920 0 1 {name=l_P6_B sig_type=std_logic lab=VDD}
T {output} 1380 130 0 0 0.4 0.4 {}
L 4 0 0 1760 0 {}
L 4 0 60 1760 60 {}
T {gwarm_pulsegen_mux.sch  two-to-one NAND trim multiplexer} 20 12 0 0 0.6 0.6 {}
