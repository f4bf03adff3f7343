v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 240 200 0 0 {name=p_WL lab=WL}
C {devices/iopin.sym} 240 240 0 0 {name=p_BL lab=BL}
C {devices/iopin.sym} 240 280 0 0 {name=p_BLB lab=BLB}
C {devices/iopin.sym} 240 320 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 360 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=PGL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l_PGL_G sig_type=std_logic lab=WL}
N 580 290 580 260 {lab=BL}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_PGL_D sig_type=std_logic lab=BL}
N 580 350 580 380 {lab=Q}
C {devices/lab_pin.sym} 580 380 0 1 {name=l_PGL_S sig_type=std_logic lab=Q}
N 580 320 670 320 {lab=VSS}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_PGL_B sig_type=std_logic lab=VSS}
T {minimum, read current above 15 uA
at ss} 500 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=PGR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_PGR_G sig_type=std_logic lab=WL}
N 580 490 580 460 {lab=BLB}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_PGR_D sig_type=std_logic lab=BLB}
N 580 550 580 580 {lab=QB}
C {devices/lab_pin.sym} 580 580 0 1 {name=l_PGR_S sig_type=std_logic lab=QB}
N 580 520 670 520 {lab=VSS}
C {devices/lab_pin.sym} 670 520 0 1 {name=l_PGR_B sig_type=std_logic lab=VSS}
T {access} 480 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=PDL
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 320 0 0 {name=l_PDL_G sig_type=std_logic lab=QB}
N 880 290 880 260 {lab=Q}
C {devices/lab_pin.sym} 880 260 0 1 {name=l_PDL_D sig_type=std_logic lab=Q}
N 880 350 880 380 {lab=VSS}
C {devices/lab_pin.sym} 880 380 0 1 {name=l_PDL_S sig_type=std_logic lab=VSS}
N 880 320 970 320 {lab=VSS}
C {devices/lab_pin.sym} 970 320 0 1 {name=l_PDL_B sig_type=std_logic lab=VSS}
T {cell ratio 3.3 for read SNM at ff,
125 C} 800 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 520 0 0 {name=PDR
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 520 0 0 {name=l_PDR_G sig_type=std_logic lab=Q}
N 880 490 880 460 {lab=QB}
C {devices/lab_pin.sym} 880 460 0 1 {name=l_PDR_D sig_type=std_logic lab=QB}
N 880 550 880 580 {lab=VSS}
C {devices/lab_pin.sym} 880 580 0 1 {name=l_PDR_S sig_type=std_logic lab=VSS}
N 880 520 970 520 {lab=VSS}
C {devices/lab_pin.sym} 970 520 0 1 {name=l_PDR_B sig_type=std_logic lab=VSS}
T {pull-down} 780 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 320 0 0 {name=PUL
l=0.20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l_PUL_G sig_type=std_logic lab=QB}
N 1180 290 1180 260 {lab=VDD}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l_PUL_S sig_type=std_logic lab=VDD}
N 1180 350 1180 380 {lab=Q}
C {devices/lab_pin.sym} 1180 380 0 1 {name=l_PUL_D sig_type=std_logic lab=Q}
N 1180 320 1270 320 {lab=VDD}
C {devices/lab_pin.sym} 1270 320 0 1 {name=l_PUL_B sig_type=std_logic lab=VDD}
T {long and weak, for leakage and
writability} 1100 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 520 0 0 {name=PUR
l=0.20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l_PUR_G sig_type=std_logic lab=Q}
N 1180 490 1180 460 {lab=VDD}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l_PUR_S sig_type=std_logic lab=VDD}
N 1180 550 1180 580 {lab=QB}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l_PUR_D sig_type=std_logic lab=QB}
N 1180 520 1270 520 {lab=VDD}
C {devices/lab_pin.sym} 1270 520 0 1 {name=l_PUR_B sig_type=std_logic lab=VDD}
T {pull-up} 1080 130 0 0 0.4 0.4 {}
L 4 0 0 1460 0 {}
L 4 0 60 1460 60 {}
T {gwarm_bitcell.sch  six-transistor bitcell, logic rules} 20 12 0 0 0.6 0.6 {}
