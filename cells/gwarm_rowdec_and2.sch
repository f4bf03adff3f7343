v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 240 200 0 0 {name=p_Y lab=Y}
C {devices/ipin.sym} 240 240 0 0 {name=p_A lab=A}
C {devices/ipin.sym} 240 280 0 0 {name=p_B lab=B}
C {devices/iopin.sym} 240 320 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 360 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
T {NAND} 480 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=NA
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l_NA_G sig_type=std_logic lab=A}
N 580 290 580 260 {lab=YB}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_NA_D sig_type=std_logic lab=YB}
N 580 350 580 380 {lab=VX}
C {devices/lab_pin.sym} 580 380 0 1 {name=l_NA_S sig_type=std_logic lab=VX}
N 580 320 670 320 {lab=VSS}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_NA_B sig_type=std_logic lab=VSS}
T {two in series} 500 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=NB
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_NB_G sig_type=std_logic lab=B}
N 580 490 580 460 {lab=VX}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_NB_D sig_type=std_logic lab=VX}
N 580 550 580 580 {lab=VSS}
C {devices/lab_pin.sym} 580 580 0 1 {name=l_NB_S sig_type=std_logic lab=VSS}
N 580 520 670 520 {lab=VSS}
C {devices/lab_pin.sym} 670 520 0 1 {name=l_NB_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 320 0 0 {name=PA
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 320 0 0 {name=l_PA_G sig_type=std_logic lab=A}
N 880 290 880 260 {lab=VDD}
C {devices/lab_pin.sym} 880 260 0 1 {name=l_PA_S sig_type=std_logic lab=VDD}
N 880 350 880 380 {lab=YB}
C {devices/lab_pin.sym} 880 380 0 1 {name=l_PA_D sig_type=std_logic lab=YB}
N 880 320 970 320 {lab=VDD}
C {devices/lab_pin.sym} 970 320 0 1 {name=l_PA_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 520 0 0 {name=PB
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 520 0 0 {name=l_PB_G sig_type=std_logic lab=B}
N 880 490 880 460 {lab=VDD}
C {devices/lab_pin.sym} 880 460 0 1 {name=l_PB_S sig_type=std_logic lab=VDD}
N 880 550 880 580 {lab=YB}
C {devices/lab_pin.sym} 880 580 0 1 {name=l_PB_D sig_type=std_logic lab=YB}
N 880 520 970 520 {lab=VDD}
C {devices/lab_pin.sym} 970 520 0 1 {name=l_PB_B sig_type=std_logic lab=VDD}
T {output inverter} 1080 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=NY
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l_NY_G sig_type=std_logic lab=YB}
N 1180 290 1180 260 {lab=Y}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l_NY_D sig_type=std_logic lab=Y}
N 1180 350 1180 380 {lab=VSS}
C {devices/lab_pin.sym} 1180 380 0 1 {name=l_NY_S sig_type=std_logic lab=VSS}
N 1180 320 1270 320 {lab=VSS}
C {devices/lab_pin.sym} 1270 320 0 1 {name=l_NY_B sig_type=std_logic lab=VSS}
T {drives four row gates} 1100 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 520 0 0 {name=PY
l=0.18u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l_PY_G sig_type=std_logic lab=YB}
N 1180 490 1180 460 {lab=VDD}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l_PY_S sig_type=std_logic lab=VDD}
N 1180 550 1180 580 {lab=Y}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l_PY_D sig_type=std_logic lab=Y}
N 1180 520 1270 520 {lab=VDD}
C {devices/lab_pin.sym} 1270 520 0 1 {name=l_PY_B sig_type=std_logic lab=VDD}
T {long, off on six of eight lines} 1100 594 0 0 0.25 0.25 {layer=11}
L 4 0 0 1460 0 {}
L 4 0 60 1460 60 {}
T {gwarm_rowdec_and2.sch  two-input AND predecode gate} 20 12 0 0 0.6 0.6 {}
