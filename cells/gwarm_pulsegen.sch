v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 240 200 0 0 {name=p_START lab=START}
C {devices/ipin.sym} 240 240 0 0 {name=p_RD lab=RD}
C {devices/ipin.sym} 240 280 0 0 {name=p_TRIM0 lab=TRIM0}
C {devices/ipin.sym} 240 320 0 0 {name=p_TRIM1 lab=TRIM1}
C {devices/opin.sym} 240 360 0 0 {name=p_WLEN lab=WLEN}
C {devices/opin.sym} 240 400 0 0 {name=p_SAE lab=SAE}
C {devices/opin.sym} 240 440 0 0 {name=p_ISOE lab=ISOE}
C {devices/opin.sym} 240 480 0 0 {name=p_DONE lab=DONE}
C {devices/iopin.sym} 240 520 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 560 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=NS0
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l_NS0_G sig_type=std_logic lab=START}
N 580 290 580 260 {lab=STB}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_NS0_D sig_type=std_logic lab=STB}
N 580 350 580 380 {lab=VSS}
C {devices/lab_pin.sym} 580 380 0 1 {name=l_NS0_S sig_type=std_logic lab=VSS}
N 580 320 670 320 {lab=VSS}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_NS0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 520 0 0 {name=PS0
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_PS0_G sig_type=std_logic lab=START}
N 580 490 580 460 {lab=VDD}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_PS0_S sig_type=std_logic lab=VDD}
N 580 550 580 580 {lab=STB}
C {devices/lab_pin.sym} 580 580 0 1 {name=l_PS0_D sig_type=std_logic lab=STB}
N 580 520 670 520 {lab=VDD}
C {devices/lab_pin.sym} 670 520 0 1 {name=l_PS0_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 720 0 0 {name=NS1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 720 0 0 {name=l_NS1_G sig_type=std_logic lab=STB}
N 580 690 580 660 {lab=ST}
C {devices/lab_pin.sym} 580 660 0 1 {name=l_NS1_D sig_type=std_logic lab=ST}
N 580 750 580 780 {lab=VSS}
C {devices/lab_pin.sym} 580 780 0 1 {name=l_NS1_S sig_type=std_logic lab=VSS}
N 580 720 670 720 {lab=VSS}
C {devices/lab_pin.sym} 670 720 0 1 {name=l_NS1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 920 0 0 {name=PS1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 920 0 0 {name=l_PS1_G sig_type=std_logic lab=STB}
N 580 890 580 860 {lab=VDD}
C {devices/lab_pin.sym} 580 860 0 1 {name=l_PS1_S sig_type=std_logic lab=VDD}
N 580 950 580 980 {lab=ST}
C {devices/lab_pin.sym} 580 980 0 1 {name=l_PS1_D sig_type=std_logic lab=ST}
N 580 920 670 920 {lab=VDD}
C {devices/lab_pin.sym} 670 920 0 1 {name=l_PS1_B sig_type=std_logic lab=VDD}
T {start buffer} 480 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=NS2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 760 320 0 0 {name=l_NS2_G sig_type=std_logic lab=ST}
N 800 290 800 260 {lab=SUM}
C {devices/lab_pin.sym} 800 260 0 1 {name=l_NS2_D sig_type=std_logic lab=SUM}
N 800 350 800 380 {lab=VSS}
C {devices/lab_pin.sym} 800 380 0 1 {name=l_NS2_S sig_type=std_logic lab=VSS}
N 800 320 890 320 {lab=VSS}
C {devices/lab_pin.sym} 890 320 0 1 {name=l_NS2_B sig_type=std_logic lab=VSS}
T {AQ and PCL settle 0.6 ns before WLEN at ss} 720 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=PS2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 760 520 0 0 {name=l_PS2_G sig_type=std_logic lab=ST}
N 800 490 800 460 {lab=VDD}
C {devices/lab_pin.sym} 800 460 0 1 {name=l_PS2_S sig_type=std_logic lab=VDD}
N 800 550 800 580 {lab=SUM}
C {devices/lab_pin.sym} 800 580 0 1 {name=l_PS2_D sig_type=std_logic lab=SUM}
N 800 520 890 520 {lab=VDD}
C {devices/lab_pin.sym} 890 520 0 1 {name=l_PS2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 720 0 0 {name=NS3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 760 720 0 0 {name=l_NS3_G sig_type=std_logic lab=SUM}
N 800 690 800 660 {lab=SU2}
C {devices/lab_pin.sym} 800 660 0 1 {name=l_NS3_D sig_type=std_logic lab=SU2}
N 800 750 800 780 {lab=VSS}
C {devices/lab_pin.sym} 800 780 0 1 {name=l_NS3_S sig_type=std_logic lab=VSS}
N 800 720 890 720 {lab=VSS}
C {devices/lab_pin.sym} 890 720 0 1 {name=l_NS3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 920 0 0 {name=PS3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 760 920 0 0 {name=l_PS3_G sig_type=std_logic lab=SUM}
N 800 890 800 860 {lab=VDD}
C {devices/lab_pin.sym} 800 860 0 1 {name=l_PS3_S sig_type=std_logic lab=VDD}
N 800 950 800 980 {lab=SU2}
C {devices/lab_pin.sym} 800 980 0 1 {name=l_PS3_D sig_type=std_logic lab=SU2}
N 800 920 890 920 {lab=VDD}
C {devices/lab_pin.sym} 890 920 0 1 {name=l_PS3_B sig_type=std_logic lab=VDD}
T {address set-up delay} 780 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=NP1
l=0.22u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l_NP1_G sig_type=std_logic lab=SU2}
N 1180 290 1180 260 {lab=PWM}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l_NP1_D sig_type=std_logic lab=PWM}
N 1180 350 1180 380 {lab=VSS}
C {devices/lab_pin.sym} 1180 380 0 1 {name=l_NP1_S sig_type=std_logic lab=VSS}
N 1180 320 1270 320 {lab=VSS}
C {devices/lab_pin.sym} 1270 320 0 1 {name=l_NP1_B sig_type=std_logic lab=VSS}
T {length sets the code-0 pulse} 1100 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 520 0 0 {name=PP1
l=0.22u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l_PP1_G sig_type=std_logic lab=SU2}
N 1180 490 1180 460 {lab=VDD}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l_PP1_S sig_type=std_logic lab=VDD}
N 1180 550 1180 580 {lab=PWM}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l_PP1_D sig_type=std_logic lab=PWM}
N 1180 520 1270 520 {lab=VDD}
C {devices/lab_pin.sym} 1270 520 0 1 {name=l_PP1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 720 0 0 {name=NP2
l=0.22u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l_NP2_G sig_type=std_logic lab=PWM}
N 1180 690 1180 660 {lab=PW1}
C {devices/lab_pin.sym} 1180 660 0 1 {name=l_NP2_D sig_type=std_logic lab=PW1}
N 1180 750 1180 780 {lab=VSS}
C {devices/lab_pin.sym} 1180 780 0 1 {name=l_NP2_S sig_type=std_logic lab=VSS}
N 1180 720 1270 720 {lab=VSS}
C {devices/lab_pin.sym} 1270 720 0 1 {name=l_NP2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 920 0 0 {name=PP2
l=0.22u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l_PP2_G sig_type=std_logic lab=PWM}
N 1180 890 1180 860 {lab=VDD}
C {devices/lab_pin.sym} 1180 860 0 1 {name=l_PP2_S sig_type=std_logic lab=VDD}
N 1180 950 1180 980 {lab=PW1}
C {devices/lab_pin.sym} 1180 980 0 1 {name=l_PP2_D sig_type=std_logic lab=PW1}
N 1180 920 1270 920 {lab=VDD}
C {devices/lab_pin.sym} 1270 920 0 1 {name=l_PP2_B sig_type=std_logic lab=VDD}
T {pulse delay} 1160 130 0 0 0.4 0.4 {}
C {gwarm_pulsegen_delay.sym} 1620 330 0 0 {name=XTA1}
C {devices/lab_pin.sym} 1540 310 0 0 {name=l_XTA1_IN sig_type=std_logic lab=PW1}
C {devices/lab_pin.sym} 1700 310 0 1 {name=l_XTA1_OUT sig_type=std_logic lab=TA1}
C {devices/lab_pin.sym} 1540 330 0 0 {name=l_XTA1_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 350 0 0 {name=l_XTA1_VSS sig_type=std_logic lab=VSS}
C {gwarm_pulsegen_mux.sym} 1620 540 0 0 {name=XMXA}
C {devices/lab_pin.sym} 1700 500 0 1 {name=l_XMXA_Y sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l_XMXA_SEL sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l_XMXA_A sig_type=std_logic lab=PW1}
C {devices/lab_pin.sym} 1540 540 0 0 {name=l_XMXA_B sig_type=std_logic lab=TA1}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l_XMXA_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l_XMXA_VSS sig_type=std_logic lab=VSS}
C {gwarm_pulsegen_delay.sym} 1620 750 0 0 {name=XTB1}
C {devices/lab_pin.sym} 1540 730 0 0 {name=l_XTB1_IN sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l_XTB1_OUT sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 1540 750 0 0 {name=l_XTB1_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 770 0 0 {name=l_XTB1_VSS sig_type=std_logic lab=VSS}
C {gwarm_pulsegen_delay.sym} 1620 940 0 0 {name=XTB2}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l_XTB2_IN sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 1700 920 0 1 {name=l_XTB2_OUT sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 1540 940 0 0 {name=l_XTB2_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l_XTB2_VSS sig_type=std_logic lab=VSS}
C {gwarm_pulsegen_mux.sym} 1620 1150 0 0 {name=XMXB}
C {devices/lab_pin.sym} 1700 1110 0 1 {name=l_XMXB_Y sig_type=std_logic lab=PE}
C {devices/lab_pin.sym} 1540 1110 0 0 {name=l_XMXB_SEL sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1540 1130 0 0 {name=l_XMXB_A sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1540 1150 0 0 {name=l_XMXB_B sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 1540 1170 0 0 {name=l_XMXB_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 1190 0 0 {name=l_XMXB_VSS sig_type=std_logic lab=VSS}
T {trim steps, one on TRIM0 and
two on TRIM1} 1540 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=NW1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l_NW1_G sig_type=std_logic lab=SU2}
N 2020 290 2020 260 {lab=SU2B}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l_NW1_D sig_type=std_logic lab=SU2B}
N 2020 350 2020 380 {lab=VSS}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l_NW1_S sig_type=std_logic lab=VSS}
N 2020 320 2110 320 {lab=VSS}
C {devices/lab_pin.sym} 2110 320 0 1 {name=l_NW1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=PW7
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l_PW7_G sig_type=std_logic lab=SU2}
N 2020 490 2020 460 {lab=VDD}
C {devices/lab_pin.sym} 2020 460 0 1 {name=l_PW7_S sig_type=std_logic lab=VDD}
N 2020 550 2020 580 {lab=SU2B}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l_PW7_D sig_type=std_logic lab=SU2B}
N 2020 520 2110 520 {lab=VDD}
C {devices/lab_pin.sym} 2110 520 0 1 {name=l_PW7_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=NW2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l_NW2_G sig_type=std_logic lab=SU2B}
N 2020 690 2020 660 {lab=WLENI}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l_NW2_D sig_type=std_logic lab=WLENI}
N 2020 750 2020 780 {lab=VSS}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l_NW2_S sig_type=std_logic lab=VSS}
N 2020 720 2110 720 {lab=VSS}
C {devices/lab_pin.sym} 2110 720 0 1 {name=l_NW2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 920 0 0 {name=NW3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 920 0 0 {name=l_NW3_G sig_type=std_logic lab=PE}
N 2020 890 2020 860 {lab=WLENI}
C {devices/lab_pin.sym} 2020 860 0 1 {name=l_NW3_D sig_type=std_logic lab=WLENI}
N 2020 950 2020 980 {lab=VSS}
C {devices/lab_pin.sym} 2020 980 0 1 {name=l_NW3_S sig_type=std_logic lab=VSS}
N 2020 920 2110 920 {lab=VSS}
C {devices/lab_pin.sym} 2110 920 0 1 {name=l_NW3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1120 0 0 {name=PW8
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l_PW8_G sig_type=std_logic lab=SU2B}
N 2020 1090 2020 1060 {lab=VDD}
C {devices/lab_pin.sym} 2020 1060 0 1 {name=l_PW8_S sig_type=std_logic lab=VDD}
N 2020 1150 2020 1180 {lab=WLENM}
C {devices/lab_pin.sym} 2020 1180 0 1 {name=l_PW8_D sig_type=std_logic lab=WLENM}
N 2020 1120 2110 1120 {lab=VDD}
C {devices/lab_pin.sym} 2110 1120 0 1 {name=l_PW8_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 320 0 0 {name=PW9
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l_PW9_G sig_type=std_logic lab=PE}
N 2320 290 2320 260 {lab=WLENM}
C {devices/lab_pin.sym} 2320 260 0 1 {name=l_PW9_S sig_type=std_logic lab=WLENM}
N 2320 350 2320 380 {lab=WLENI}
C {devices/lab_pin.sym} 2320 380 0 1 {name=l_PW9_D sig_type=std_logic lab=WLENI}
N 2320 320 2410 320 {lab=VDD}
C {devices/lab_pin.sym} 2410 320 0 1 {name=l_PW9_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=NW5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2280 520 0 0 {name=l_NW5_G sig_type=std_logic lab=WLENI}
N 2320 490 2320 460 {lab=WLENB}
C {devices/lab_pin.sym} 2320 460 0 1 {name=l_NW5_D sig_type=std_logic lab=WLENB}
N 2320 550 2320 580 {lab=VSS}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l_NW5_S sig_type=std_logic lab=VSS}
N 2320 520 2410 520 {lab=VSS}
C {devices/lab_pin.sym} 2410 520 0 1 {name=l_NW5_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 720 0 0 {name=PW5
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l_PW5_G sig_type=std_logic lab=WLENI}
N 2320 690 2320 660 {lab=VDD}
C {devices/lab_pin.sym} 2320 660 0 1 {name=l_PW5_S sig_type=std_logic lab=VDD}
N 2320 750 2320 780 {lab=WLENB}
C {devices/lab_pin.sym} 2320 780 0 1 {name=l_PW5_D sig_type=std_logic lab=WLENB}
N 2320 720 2410 720 {lab=VDD}
C {devices/lab_pin.sym} 2410 720 0 1 {name=l_PW5_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 920 0 0 {name=NW4
l=0.13u
w=1.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2280 920 0 0 {name=l_NW4_G sig_type=std_logic lab=WLENB}
N 2320 890 2320 860 {lab=WLEN}
C {devices/lab_pin.sym} 2320 860 0 1 {name=l_NW4_D sig_type=std_logic lab=WLEN}
N 2320 950 2320 980 {lab=VSS}
C {devices/lab_pin.sym} 2320 980 0 1 {name=l_NW4_S sig_type=std_logic lab=VSS}
N 2320 920 2410 920 {lab=VSS}
C {devices/lab_pin.sym} 2410 920 0 1 {name=l_NW4_B sig_type=std_logic lab=VSS}
T {sixteen row gates and the wire} 2240 994 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1120 0 0 {name=PW0
l=0.18u
w=3.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2280 1120 0 0 {name=l_PW0_G sig_type=std_logic lab=WLENB}
N 2320 1090 2320 1060 {lab=VDD}
C {devices/lab_pin.sym} 2320 1060 0 1 {name=l_PW0_S sig_type=std_logic lab=VDD}
N 2320 1150 2320 1180 {lab=WLEN}
C {devices/lab_pin.sym} 2320 1180 0 1 {name=l_PW0_D sig_type=std_logic lab=WLEN}
N 2320 1120 2410 1120 {lab=VDD}
C {devices/lab_pin.sym} 2410 1120 0 1 {name=l_PW0_B sig_type=std_logic lab=VDD}
T {word-line enable, SU2 and not PE} 1920 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 320 0 0 {name=NE1
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l_NE1_G sig_type=std_logic lab=RD}
N 2620 290 2620 260 {lab=SAEB}
C {devices/lab_pin.sym} 2620 260 0 1 {name=l_NE1_D sig_type=std_logic lab=SAEB}
N 2620 350 2620 380 {lab=SAEX}
C {devices/lab_pin.sym} 2620 380 0 1 {name=l_NE1_S sig_type=std_logic lab=SAEX}
N 2620 320 2710 320 {lab=VSS}
C {devices/lab_pin.sym} 2710 320 0 1 {name=l_NE1_B sig_type=std_logic lab=VSS}
T {wide on RD, so SAEB falls
soon after PE, which stays unloaded} 2540 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 520 0 0 {name=NE2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 520 0 0 {name=l_NE2_G sig_type=std_logic lab=PE}
N 2620 490 2620 460 {lab=SAEX}
C {devices/lab_pin.sym} 2620 460 0 1 {name=l_NE2_D sig_type=std_logic lab=SAEX}
N 2620 550 2620 580 {lab=VSS}
C {devices/lab_pin.sym} 2620 580 0 1 {name=l_NE2_S sig_type=std_logic lab=VSS}
N 2620 520 2710 520 {lab=VSS}
C {devices/lab_pin.sym} 2710 520 0 1 {name=l_NE2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 720 0 0 {name=PE1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 720 0 0 {name=l_PE1_G sig_type=std_logic lab=RD}
N 2620 690 2620 660 {lab=VDD}
C {devices/lab_pin.sym} 2620 660 0 1 {name=l_PE1_S sig_type=std_logic lab=VDD}
N 2620 750 2620 780 {lab=SAEB}
C {devices/lab_pin.sym} 2620 780 0 1 {name=l_PE1_D sig_type=std_logic lab=SAEB}
N 2620 720 2710 720 {lab=VDD}
C {devices/lab_pin.sym} 2710 720 0 1 {name=l_PE1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 920 0 0 {name=PE2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 920 0 0 {name=l_PE2_G sig_type=std_logic lab=PE}
N 2620 890 2620 860 {lab=VDD}
C {devices/lab_pin.sym} 2620 860 0 1 {name=l_PE2_S sig_type=std_logic lab=VDD}
N 2620 950 2620 980 {lab=SAEB}
C {devices/lab_pin.sym} 2620 980 0 1 {name=l_PE2_D sig_type=std_logic lab=SAEB}
N 2620 920 2710 920 {lab=VDD}
C {devices/lab_pin.sym} 2710 920 0 1 {name=l_PE2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1120 0 0 {name=NE3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1120 0 0 {name=l_NE3_G sig_type=std_logic lab=SAEB}
N 2620 1090 2620 1060 {lab=SAEC}
C {devices/lab_pin.sym} 2620 1060 0 1 {name=l_NE3_D sig_type=std_logic lab=SAEC}
N 2620 1150 2620 1180 {lab=VSS}
C {devices/lab_pin.sym} 2620 1180 0 1 {name=l_NE3_S sig_type=std_logic lab=VSS}
N 2620 1120 2710 1120 {lab=VSS}
C {devices/lab_pin.sym} 2710 1120 0 1 {name=l_NE3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 320 0 0 {name=PE3
l=0.20u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2880 320 0 0 {name=l_PE3_G sig_type=std_logic lab=SAEB}
N 2920 290 2920 260 {lab=VDD}
C {devices/lab_pin.sym} 2920 260 0 1 {name=l_PE3_S sig_type=std_logic lab=VDD}
N 2920 350 2920 380 {lab=SAEC}
C {devices/lab_pin.sym} 2920 380 0 1 {name=l_PE3_D sig_type=std_logic lab=SAEC}
N 2920 320 3010 320 {lab=VDD}
C {devices/lab_pin.sym} 3010 320 0 1 {name=l_PE3_B sig_type=std_logic lab=VDD}
T {narrow, so SAE reaches the latch
tails' threshold after ISOG is up} 2840 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 520 0 0 {name=NE4
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2880 520 0 0 {name=l_NE4_G sig_type=std_logic lab=SAEC}
N 2920 490 2920 460 {lab=SAEC2}
C {devices/lab_pin.sym} 2920 460 0 1 {name=l_NE4_D sig_type=std_logic lab=SAEC2}
N 2920 550 2920 580 {lab=VSS}
C {devices/lab_pin.sym} 2920 580 0 1 {name=l_NE4_S sig_type=std_logic lab=VSS}
N 2920 520 3010 520 {lab=VSS}
C {devices/lab_pin.sym} 3010 520 0 1 {name=l_NE4_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 720 0 0 {name=PE4
l=0.18u
w=2.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2880 720 0 0 {name=l_PE4_G sig_type=std_logic lab=SAEC}
N 2920 690 2920 660 {lab=VDD}
C {devices/lab_pin.sym} 2920 660 0 1 {name=l_PE4_S sig_type=std_logic lab=VDD}
N 2920 750 2920 780 {lab=SAEC2}
C {devices/lab_pin.sym} 2920 780 0 1 {name=l_PE4_D sig_type=std_logic lab=SAEC2}
N 2920 720 3010 720 {lab=VDD}
C {devices/lab_pin.sym} 3010 720 0 1 {name=l_PE4_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 920 0 0 {name=NE5
l=0.13u
w=2.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2880 920 0 0 {name=l_NE5_G sig_type=std_logic lab=SAEC2}
N 2920 890 2920 860 {lab=SAE}
C {devices/lab_pin.sym} 2920 860 0 1 {name=l_NE5_D sig_type=std_logic lab=SAE}
N 2920 950 2920 980 {lab=VSS}
C {devices/lab_pin.sym} 2920 980 0 1 {name=l_NE5_S sig_type=std_logic lab=VSS}
N 2920 920 3010 920 {lab=VSS}
C {devices/lab_pin.sym} 3010 920 0 1 {name=l_NE5_B sig_type=std_logic lab=VSS}
T {sixteen latch tails and the wire} 2840 994 0 0 0.25 0.25 {layer=11}
T {long, off in standby} 2840 1164 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1120 0 0 {name=PE5
l=0.18u
w=4.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2880 1120 0 0 {name=l_PE5_G sig_type=std_logic lab=SAEC2}
N 2920 1090 2920 1060 {lab=VDD}
C {devices/lab_pin.sym} 2920 1060 0 1 {name=l_PE5_S sig_type=std_logic lab=VDD}
N 2920 1150 2920 1180 {lab=SAE}
C {devices/lab_pin.sym} 2920 1180 0 1 {name=l_PE5_D sig_type=std_logic lab=SAE}
N 2920 1120 3010 1120 {lab=VDD}
C {devices/lab_pin.sym} 3010 1120 0 1 {name=l_PE5_B sig_type=std_logic lab=VDD}
T {sense enable on reads, RD and PE} 2520 130 0 0 0.4 0.4 {}
C {gwarm_pulsegen_delay.sym} 3200 330 0 0 {name=XDN1}
C {devices/lab_pin.sym} 3120 310 0 0 {name=l_XDN1_IN sig_type=std_logic lab=PE}
C {devices/lab_pin.sym} 3280 310 0 1 {name=l_XDN1_OUT sig_type=std_logic lab=DN1}
C {devices/lab_pin.sym} 3120 330 0 0 {name=l_XDN1_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3120 350 0 0 {name=l_XDN1_VSS sig_type=std_logic lab=VSS}
C {gwarm_pulsegen_delay.sym} 3200 520 0 0 {name=XDN2}
C {devices/lab_pin.sym} 3120 500 0 0 {name=l_XDN2_IN sig_type=std_logic lab=DN1}
C {devices/lab_pin.sym} 3280 500 0 1 {name=l_XDN2_OUT sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 3120 520 0 0 {name=l_XDN2_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3120 540 0 0 {name=l_XDN2_VSS sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 700 0 0 {name=ND1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l_ND1_G sig_type=std_logic lab=DN2}
N 3220 670 3220 640 {lab=DONEB}
C {devices/lab_pin.sym} 3220 640 0 1 {name=l_ND1_D sig_type=std_logic lab=DONEB}
N 3220 730 3220 760 {lab=DONEX}
C {devices/lab_pin.sym} 3220 760 0 1 {name=l_ND1_S sig_type=std_logic lab=DONEX}
N 3220 700 3310 700 {lab=VSS}
C {devices/lab_pin.sym} 3310 700 0 1 {name=l_ND1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=ND2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l_ND2_G sig_type=std_logic lab=ST}
N 3220 870 3220 840 {lab=DONEX}
C {devices/lab_pin.sym} 3220 840 0 1 {name=l_ND2_D sig_type=std_logic lab=DONEX}
N 3220 930 3220 960 {lab=VSS}
C {devices/lab_pin.sym} 3220 960 0 1 {name=l_ND2_S sig_type=std_logic lab=VSS}
N 3220 900 3310 900 {lab=VSS}
C {devices/lab_pin.sym} 3310 900 0 1 {name=l_ND2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1100 0 0 {name=PD1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3180 1100 0 0 {name=l_PD1_G sig_type=std_logic lab=DN2}
N 3220 1070 3220 1040 {lab=VDD}
C {devices/lab_pin.sym} 3220 1040 0 1 {name=l_PD1_S sig_type=std_logic lab=VDD}
N 3220 1130 3220 1160 {lab=DONEB}
C {devices/lab_pin.sym} 3220 1160 0 1 {name=l_PD1_D sig_type=std_logic lab=DONEB}
N 3220 1100 3310 1100 {lab=VDD}
C {devices/lab_pin.sym} 3310 1100 0 1 {name=l_PD1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 320 0 0 {name=PD2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3560 320 0 0 {name=l_PD2_G sig_type=std_logic lab=ST}
N 3600 290 3600 260 {lab=VDD}
C {devices/lab_pin.sym} 3600 260 0 1 {name=l_PD2_S sig_type=std_logic lab=VDD}
N 3600 350 3600 380 {lab=DONEB}
C {devices/lab_pin.sym} 3600 380 0 1 {name=l_PD2_D sig_type=std_logic lab=DONEB}
N 3600 320 3690 320 {lab=VDD}
C {devices/lab_pin.sym} 3690 320 0 1 {name=l_PD2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 520 0 0 {name=ND3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3560 520 0 0 {name=l_ND3_G sig_type=std_logic lab=DONEB}
N 3600 490 3600 460 {lab=DONE}
C {devices/lab_pin.sym} 3600 460 0 1 {name=l_ND3_D sig_type=std_logic lab=DONE}
N 3600 550 3600 580 {lab=VSS}
C {devices/lab_pin.sym} 3600 580 0 1 {name=l_ND3_S sig_type=std_logic lab=VSS}
N 3600 520 3690 520 {lab=VSS}
C {devices/lab_pin.sym} 3690 520 0 1 {name=l_ND3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 720 0 0 {name=PD3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3560 720 0 0 {name=l_PD3_G sig_type=std_logic lab=DONEB}
N 3600 690 3600 660 {lab=VDD}
C {devices/lab_pin.sym} 3600 660 0 1 {name=l_PD3_S sig_type=std_logic lab=VDD}
N 3600 750 3600 780 {lab=DONE}
C {devices/lab_pin.sym} 3600 780 0 1 {name=l_PD3_D sig_type=std_logic lab=DONE}
N 3600 720 3690 720 {lab=VDD}
C {devices/lab_pin.sym} 3690 720 0 1 {name=l_PD3_B sig_type=std_logic lab=VDD}
T {done, after the sense latch resolves, cleared with
START} 3120 130 0 0 0.4 0.4 {}
T {isolation enable, from SAEB
ahead of the SAE drivers} 3800 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 320 0 0 {name=NI1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3860 320 0 0 {name=l_NI1_G sig_type=std_logic lab=SAEB}
N 3900 290 3900 260 {lab=ISOE}
C {devices/lab_pin.sym} 3900 260 0 1 {name=l_NI1_D sig_type=std_logic lab=ISOE}
N 3900 350 3900 380 {lab=VSS}
C {devices/lab_pin.sym} 3900 380 0 1 {name=l_NI1_S sig_type=std_logic lab=VSS}
N 3900 320 3990 320 {lab=VSS}
C {devices/lab_pin.sym} 3990 320 0 1 {name=l_NI1_B sig_type=std_logic lab=VSS}
T {falling edge not timed} 3820 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 520 0 0 {name=PI1
l=0.18u
w=3.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3860 520 0 0 {name=l_PI1_G sig_type=std_logic lab=SAEB}
N 3900 490 3900 460 {lab=VDD}
C {devices/lab_pin.sym} 3900 460 0 1 {name=l_PI1_S sig_type=std_logic lab=VDD}
N 3900 550 3900 580 {lab=ISOE}
C {devices/lab_pin.sym} 3900 580 0 1 {name=l_PI1_D sig_type=std_logic lab=ISOE}
N 3900 520 3990 520 {lab=VDD}
C {devices/lab_pin.sym} 3990 520 0 1 {name=l_PI1_B sig_type=std_logic lab=VDD}
T {wire to gwarm_colctl and its
NOR input. Sized against the
SAEB load, and 0.18 um long
to limit standby leakage} 3820 594 0 0 0.25 0.25 {layer=11}
L 4 0 0 4180 0 {}
L 4 0 60 4180 60 {}
T {gwarm_pulsegen.sch  self-timed word-line pulse and sense enable} 20 12 0 0 0.6 0.6 {}
