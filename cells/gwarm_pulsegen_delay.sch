v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 240 200 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} 240 240 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} 240 280 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 320 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=N1
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l_N1_G sig_type=std_logic lab=IN}
N 580 290 580 260 {lab=MID}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_N1_D sig_type=std_logic lab=MID}
N 580 350 580 380 {lab=VSS}
C {devices/lab_pin.sym} 580 380 0 1 {name=l_N1_S sig_type=std_logic lab=VSS}
N 580 320 670 320 {lab=VSS}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_N1_B sig_type=std_logic lab=VSS}
T {long channel sets the step} 500 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 520 0 0 {name=P1
l=0.40u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_P1_G sig_type=std_logic lab=IN}
N 580 490 580 460 {lab=VDD}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_P1_S sig_type=std_logic lab=VDD}
N 580 550 580 580 {lab=MID}
C {devices/lab_pin.sym} 580 580 0 1 {name=l_P1_D sig_type=std_logic lab=MID}
N 580 520 670 520 {lab=VDD}
C {devices/lab_pin.sym} 670 520 0 1 {name=l_P1_B sig_type=std_logic lab=VDD}
T {first inverter} 480 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=N2
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 320 0 0 {name=l_N2_G sig_type=std_logic lab=MID}
N 880 290 880 260 {lab=OUT}
C {devices/lab_pin.sym} 880 260 0 1 {name=l_N2_D sig_type=std_logic lab=OUT}
N 880 350 880 380 {lab=VSS}
C {devices/lab_pin.sym} 880 380 0 1 {name=l_N2_S sig_type=std_logic lab=VSS}
N 880 320 970 320 {lab=VSS}
C {devices/lab_pin.sym} 970 320 0 1 {name=l_N2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 520 0 0 {name=P2
l=0.40u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 520 0 0 {name=l_P2_G sig_type=std_logic lab=MID}
N 880 490 880 460 {lab=VDD}
C {devices/lab_pin.sym} 880 460 0 1 {name=l_P2_S sig_type=std_logic lab=VDD}
N 880 550 880 580 {lab=OUT}
C {devices/lab_pin.sym} 880 580 0 1 {name=l_P2_D sig_type=std_logic lab=OUT}
N 880 520 970 520 {lab=VDD}
C {devices/lab_pin.sym} 970 520 0 1 {name=l_P2_B sig_type=std_logic lab=VDD}
T {second inverter} 780 130 0 0 0.4 0.4 {}
L 4 0 0 1160 0 {}
L 4 0 60 1160 60 {}
T {gwarm_pulsegen_delay.sch  long-channel two-inverter delay step} 20 12 0 0 0.6 0.6 {}
