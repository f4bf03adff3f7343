v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 240 200 0 0 {name=p_A0 lab=A0}
C {devices/ipin.sym} 240 240 0 0 {name=p_A1 lab=A1}
C {devices/ipin.sym} 240 280 0 0 {name=p_A2 lab=A2}
C {devices/ipin.sym} 240 320 0 0 {name=p_A3 lab=A3}
C {devices/ipin.sym} 240 360 0 0 {name=p_WLEN lab=WLEN}
C {devices/opin.sym} 240 400 0 0 {name=p_WL0 lab=WL0}
C {devices/opin.sym} 240 440 0 0 {name=p_WL1 lab=WL1}
C {devices/opin.sym} 240 480 0 0 {name=p_WL2 lab=WL2}
C {devices/opin.sym} 240 520 0 0 {name=p_WL3 lab=WL3}
C {devices/opin.sym} 240 560 0 0 {name=p_WL4 lab=WL4}
C {devices/opin.sym} 240 600 0 0 {name=p_WL5 lab=WL5}
C {devices/opin.sym} 240 640 0 0 {name=p_WL6 lab=WL6}
C {devices/opin.sym} 240 680 0 0 {name=p_WL7 lab=WL7}
C {devices/opin.sym} 240 720 0 0 {name=p_WL8 lab=WL8}
C {devices/opin.sym} 240 760 0 0 {name=p_WL9 lab=WL9}
C {devices/opin.sym} 240 800 0 0 {name=p_WL10 lab=WL10}
C {devices/opin.sym} 240 840 0 0 {name=p_WL11 lab=WL11}
C {devices/opin.sym} 240 880 0 0 {name=p_WL12 lab=WL12}
C {devices/opin.sym} 240 920 0 0 {name=p_WL13 lab=WL13}
C {devices/opin.sym} 240 960 0 0 {name=p_WL14 lab=WL14}
C {devices/opin.sym} 240 1000 0 0 {name=p_WL15 lab=WL15}
C {devices/iopin.sym} 240 1040 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 240 1080 0 0 {name=p_VSS lab=VSS}
T {ports} 180 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=NA0
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l_NA0_G sig_type=std_logic lab=A0}
N 580 290 580 260 {lab=A0B}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_NA0_D sig_type=std_logic lab=A0B}
N 580 350 580 380 {lab=VSS}
C {devices/lab_pin.sym} 580 380 0 1 {name=l_NA0_S sig_type=std_logic lab=VSS}
N 580 320 670 320 {lab=VSS}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_NA0_B sig_type=std_logic lab=VSS}
T {drives four NAND inputs} 500 394 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 520 0 0 {name=PA0
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_PA0_G sig_type=std_logic lab=A0}
N 580 490 580 460 {lab=VDD}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_PA0_S sig_type=std_logic lab=VDD}
N 580 550 580 580 {lab=A0B}
C {devices/lab_pin.sym} 580 580 0 1 {name=l_PA0_D sig_type=std_logic lab=A0B}
N 580 520 670 520 {lab=VDD}
C {devices/lab_pin.sym} 670 520 0 1 {name=l_PA0_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 720 0 0 {name=NA1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 720 0 0 {name=l_NA1_G sig_type=std_logic lab=A1}
N 580 690 580 660 {lab=A1B}
C {devices/lab_pin.sym} 580 660 0 1 {name=l_NA1_D sig_type=std_logic lab=A1B}
N 580 750 580 780 {lab=VSS}
C {devices/lab_pin.sym} 580 780 0 1 {name=l_NA1_S sig_type=std_logic lab=VSS}
N 580 720 670 720 {lab=VSS}
C {devices/lab_pin.sym} 670 720 0 1 {name=l_NA1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 920 0 0 {name=PA1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 920 0 0 {name=l_PA1_G sig_type=std_logic lab=A1}
N 580 890 580 860 {lab=VDD}
C {devices/lab_pin.sym} 580 860 0 1 {name=l_PA1_S sig_type=std_logic lab=VDD}
N 580 950 580 980 {lab=A1B}
C {devices/lab_pin.sym} 580 980 0 1 {name=l_PA1_D sig_type=std_logic lab=A1B}
N 580 920 670 920 {lab=VDD}
C {devices/lab_pin.sym} 670 920 0 1 {name=l_PA1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=NA2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 320 0 0 {name=l_NA2_G sig_type=std_logic lab=A2}
N 880 290 880 260 {lab=A2B}
C {devices/lab_pin.sym} 880 260 0 1 {name=l_NA2_D sig_type=std_logic lab=A2B}
N 880 350 880 380 {lab=VSS}
C {devices/lab_pin.sym} 880 380 0 1 {name=l_NA2_S sig_type=std_logic lab=VSS}
N 880 320 970 320 {lab=VSS}
C {devices/lab_pin.sym} 970 320 0 1 {name=l_NA2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 520 0 0 {name=PA2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 520 0 0 {name=l_PA2_G sig_type=std_logic lab=A2}
N 880 490 880 460 {lab=VDD}
C {devices/lab_pin.sym} 880 460 0 1 {name=l_PA2_S sig_type=std_logic lab=VDD}
N 880 550 880 580 {lab=A2B}
C {devices/lab_pin.sym} 880 580 0 1 {name=l_PA2_D sig_type=std_logic lab=A2B}
N 880 520 970 520 {lab=VDD}
C {devices/lab_pin.sym} 970 520 0 1 {name=l_PA2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 720 0 0 {name=NA3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 720 0 0 {name=l_NA3_G sig_type=std_logic lab=A3}
N 880 690 880 660 {lab=A3B}
C {devices/lab_pin.sym} 880 660 0 1 {name=l_NA3_D sig_type=std_logic lab=A3B}
N 880 750 880 780 {lab=VSS}
C {devices/lab_pin.sym} 880 780 0 1 {name=l_NA3_S sig_type=std_logic lab=VSS}
N 880 720 970 720 {lab=VSS}
C {devices/lab_pin.sym} 970 720 0 1 {name=l_NA3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 920 0 0 {name=PA3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 920 0 0 {name=l_PA3_G sig_type=std_logic lab=A3}
N 880 890 880 860 {lab=VDD}
C {devices/lab_pin.sym} 880 860 0 1 {name=l_PA3_S sig_type=std_logic lab=VDD}
N 880 950 880 980 {lab=A3B}
C {devices/lab_pin.sym} 880 980 0 1 {name=l_PA3_D sig_type=std_logic lab=A3B}
N 880 920 970 920 {lab=VDD}
C {devices/lab_pin.sym} 970 920 0 1 {name=l_PA3_B sig_type=std_logic lab=VDD}
T {address complements} 480 130 0 0 0.4 0.4 {}
C {gwarm_rowdec_and2.sym} 1460 340 0 0 {name=XPDA0}
C {devices/lab_pin.sym} 1540 310 0 1 {name=l_XPDA0_Y sig_type=std_logic lab=PA0}
C {devices/lab_pin.sym} 1380 310 0 0 {name=l_XPDA0_A sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l_XPDA0_B sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l_XPDA0_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 370 0 0 {name=l_XPDA0_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_and2.sym} 1460 550 0 0 {name=XPDA1}
C {devices/lab_pin.sym} 1540 520 0 1 {name=l_XPDA1_Y sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l_XPDA1_A sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l_XPDA1_B sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l_XPDA1_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 580 0 0 {name=l_XPDA1_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_and2.sym} 1460 760 0 0 {name=XPDA2}
C {devices/lab_pin.sym} 1540 730 0 1 {name=l_XPDA2_Y sig_type=std_logic lab=PA2}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l_XPDA2_A sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l_XPDA2_B sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1380 770 0 0 {name=l_XPDA2_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 790 0 0 {name=l_XPDA2_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_and2.sym} 1460 970 0 0 {name=XPDA3}
C {devices/lab_pin.sym} 1540 940 0 1 {name=l_XPDA3_Y sig_type=std_logic lab=PA3}
C {devices/lab_pin.sym} 1380 940 0 0 {name=l_XPDA3_A sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l_XPDA3_B sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1380 980 0 0 {name=l_XPDA3_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l_XPDA3_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_and2.sym} 1840 340 0 0 {name=XPDB0}
C {devices/lab_pin.sym} 1920 310 0 1 {name=l_XPDB0_Y sig_type=std_logic lab=PB0}
C {devices/lab_pin.sym} 1760 310 0 0 {name=l_XPDB0_A sig_type=std_logic lab=A2B}
C {devices/lab_pin.sym} 1760 330 0 0 {name=l_XPDB0_B sig_type=std_logic lab=A3B}
C {devices/lab_pin.sym} 1760 350 0 0 {name=l_XPDB0_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l_XPDB0_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_and2.sym} 1840 550 0 0 {name=XPDB1}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l_XPDB1_Y sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 1760 520 0 0 {name=l_XPDB1_A sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1760 540 0 0 {name=l_XPDB1_B sig_type=std_logic lab=A3B}
C {devices/lab_pin.sym} 1760 560 0 0 {name=l_XPDB1_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 580 0 0 {name=l_XPDB1_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_and2.sym} 1840 760 0 0 {name=XPDB2}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l_XPDB2_Y sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 1760 730 0 0 {name=l_XPDB2_A sig_type=std_logic lab=A2B}
C {devices/lab_pin.sym} 1760 750 0 0 {name=l_XPDB2_B sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1760 770 0 0 {name=l_XPDB2_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 790 0 0 {name=l_XPDB2_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_and2.sym} 1840 970 0 0 {name=XPDB3}
C {devices/lab_pin.sym} 1920 940 0 1 {name=l_XPDB3_Y sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 1760 940 0 0 {name=l_XPDB3_A sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1760 960 0 0 {name=l_XPDB3_B sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1760 980 0 0 {name=l_XPDB3_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 1000 0 0 {name=l_XPDB3_VSS sig_type=std_logic lab=VSS}
T {predecoders, active low} 1380 130 0 0 0.4 0.4 {}
C {gwarm_rowdec_row.sym} 2220 350 0 0 {name=XROW0}
C {devices/lab_pin.sym} 2300 310 0 1 {name=l_XROW0_WL sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 2140 310 0 0 {name=l_XROW0_PA sig_type=std_logic lab=PA0}
C {devices/lab_pin.sym} 2140 330 0 0 {name=l_XROW0_PB sig_type=std_logic lab=PB0}
C {devices/lab_pin.sym} 2140 350 0 0 {name=l_XROW0_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2140 370 0 0 {name=l_XROW0_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 390 0 0 {name=l_XROW0_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2220 580 0 0 {name=XROW1}
C {devices/lab_pin.sym} 2300 540 0 1 {name=l_XROW1_WL sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 2140 540 0 0 {name=l_XROW1_PA sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 2140 560 0 0 {name=l_XROW1_PB sig_type=std_logic lab=PB0}
C {devices/lab_pin.sym} 2140 580 0 0 {name=l_XROW1_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l_XROW1_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 620 0 0 {name=l_XROW1_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2220 810 0 0 {name=XROW2}
C {devices/lab_pin.sym} 2300 770 0 1 {name=l_XROW2_WL sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 2140 770 0 0 {name=l_XROW2_PA sig_type=std_logic lab=PA2}
C {devices/lab_pin.sym} 2140 790 0 0 {name=l_XROW2_PB sig_type=std_logic lab=PB0}
C {devices/lab_pin.sym} 2140 810 0 0 {name=l_XROW2_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2140 830 0 0 {name=l_XROW2_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 850 0 0 {name=l_XROW2_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2220 1040 0 0 {name=XROW3}
C {devices/lab_pin.sym} 2300 1000 0 1 {name=l_XROW3_WL sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l_XROW3_PA sig_type=std_logic lab=PA3}
C {devices/lab_pin.sym} 2140 1020 0 0 {name=l_XROW3_PB sig_type=std_logic lab=PB0}
C {devices/lab_pin.sym} 2140 1040 0 0 {name=l_XROW3_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2140 1060 0 0 {name=l_XROW3_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 1080 0 0 {name=l_XROW3_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2600 350 0 0 {name=XROW4}
C {devices/lab_pin.sym} 2680 310 0 1 {name=l_XROW4_WL sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 2520 310 0 0 {name=l_XROW4_PA sig_type=std_logic lab=PA0}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l_XROW4_PB sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l_XROW4_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l_XROW4_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 390 0 0 {name=l_XROW4_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2600 580 0 0 {name=XROW5}
C {devices/lab_pin.sym} 2680 540 0 1 {name=l_XROW5_WL sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 2520 540 0 0 {name=l_XROW5_PA sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 2520 560 0 0 {name=l_XROW5_PB sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 2520 580 0 0 {name=l_XROW5_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l_XROW5_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 620 0 0 {name=l_XROW5_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2600 810 0 0 {name=XROW6}
C {devices/lab_pin.sym} 2680 770 0 1 {name=l_XROW6_WL sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l_XROW6_PA sig_type=std_logic lab=PA2}
C {devices/lab_pin.sym} 2520 790 0 0 {name=l_XROW6_PB sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 2520 810 0 0 {name=l_XROW6_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l_XROW6_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 850 0 0 {name=l_XROW6_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2600 1040 0 0 {name=XROW7}
C {devices/lab_pin.sym} 2680 1000 0 1 {name=l_XROW7_WL sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l_XROW7_PA sig_type=std_logic lab=PA3}
C {devices/lab_pin.sym} 2520 1020 0 0 {name=l_XROW7_PB sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 2520 1040 0 0 {name=l_XROW7_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2520 1060 0 0 {name=l_XROW7_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 1080 0 0 {name=l_XROW7_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2980 350 0 0 {name=XROW8}
C {devices/lab_pin.sym} 3060 310 0 1 {name=l_XROW8_WL sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 2900 310 0 0 {name=l_XROW8_PA sig_type=std_logic lab=PA0}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l_XROW8_PB sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 2900 350 0 0 {name=l_XROW8_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2900 370 0 0 {name=l_XROW8_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2900 390 0 0 {name=l_XROW8_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2980 580 0 0 {name=XROW9}
C {devices/lab_pin.sym} 3060 540 0 1 {name=l_XROW9_WL sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 2900 540 0 0 {name=l_XROW9_PA sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 2900 560 0 0 {name=l_XROW9_PB sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 2900 580 0 0 {name=l_XROW9_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2900 600 0 0 {name=l_XROW9_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2900 620 0 0 {name=l_XROW9_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2980 810 0 0 {name=XROW10}
C {devices/lab_pin.sym} 3060 770 0 1 {name=l_XROW10_WL sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 2900 770 0 0 {name=l_XROW10_PA sig_type=std_logic lab=PA2}
C {devices/lab_pin.sym} 2900 790 0 0 {name=l_XROW10_PB sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 2900 810 0 0 {name=l_XROW10_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2900 830 0 0 {name=l_XROW10_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2900 850 0 0 {name=l_XROW10_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 2980 1040 0 0 {name=XROW11}
C {devices/lab_pin.sym} 3060 1000 0 1 {name=l_XROW11_WL sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 2900 1000 0 0 {name=l_XROW11_PA sig_type=std_logic lab=PA3}
C {devices/lab_pin.sym} 2900 1020 0 0 {name=l_XROW11_PB sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 2900 1040 0 0 {name=l_XROW11_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 2900 1060 0 0 {name=l_XROW11_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2900 1080 0 0 {name=l_XROW11_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 3360 350 0 0 {name=XROW12}
C {devices/lab_pin.sym} 3440 310 0 1 {name=l_XROW12_WL sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 3280 310 0 0 {name=l_XROW12_PA sig_type=std_logic lab=PA0}
C {devices/lab_pin.sym} 3280 330 0 0 {name=l_XROW12_PB sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 3280 350 0 0 {name=l_XROW12_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 3280 370 0 0 {name=l_XROW12_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 390 0 0 {name=l_XROW12_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 3360 580 0 0 {name=XROW13}
C {devices/lab_pin.sym} 3440 540 0 1 {name=l_XROW13_WL sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 3280 540 0 0 {name=l_XROW13_PA sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 3280 560 0 0 {name=l_XROW13_PB sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 3280 580 0 0 {name=l_XROW13_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l_XROW13_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 620 0 0 {name=l_XROW13_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 3360 810 0 0 {name=XROW14}
C {devices/lab_pin.sym} 3440 770 0 1 {name=l_XROW14_WL sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 3280 770 0 0 {name=l_XROW14_PA sig_type=std_logic lab=PA2}
C {devices/lab_pin.sym} 3280 790 0 0 {name=l_XROW14_PB sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 3280 810 0 0 {name=l_XROW14_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 3280 830 0 0 {name=l_XROW14_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 850 0 0 {name=l_XROW14_VSS sig_type=std_logic lab=VSS}
C {gwarm_rowdec_row.sym} 3360 1040 0 0 {name=XROW15}
C {devices/lab_pin.sym} 3440 1000 0 1 {name=l_XROW15_WL sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 3280 1000 0 0 {name=l_XROW15_PA sig_type=std_logic lab=PA3}
C {devices/lab_pin.sym} 3280 1020 0 0 {name=l_XROW15_PB sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 3280 1040 0 0 {name=l_XROW15_EN sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 3280 1060 0 0 {name=l_XROW15_VDD sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 1080 0 0 {name=l_XROW15_VSS sig_type=std_logic lab=VSS}
T {row gates and drivers} 2140 130 0 0 0.4 0.4 {}
L 4 0 0 3740 0 {}
L 4 0 60 3740 60 {}
T {gwarm_rowdec.sch  AND predecode, NAND row gate, word-line driver} 20 12 0 0 0.6 0.6 {}
