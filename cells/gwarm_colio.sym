v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* gwarm_colio.sym  precharge, data-in latch and write driver
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 77.5 -82.5 82.5 -77.5 {name=BL dir=inout}
L 4 60 -80 80 -80 {}
T {BL} 55 -86 0 1 0.25 0.25 {}
B 5 77.5 -62.5 82.5 -57.5 {name=BLB dir=inout}
L 4 60 -60 80 -60 {}
T {BLB} 55 -66 0 1 0.25 0.25 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=PCL dir=in}
L 4 -80 -80 -60 -80 {}
T {PCL} -55 -86 0 0 0.25 0.25 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=WEN dir=in}
L 4 -80 -60 -60 -60 {}
T {WEN} -55 -66 0 0 0.25 0.25 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WENB dir=in}
L 4 -80 -40 -60 -40 {}
T {WENB} -55 -46 0 0 0.25 0.25 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WDE dir=in}
L 4 -80 -20 -60 -20 {}
T {WDE} -55 -26 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
L 4 -80 0 -60 0 {}
T {CLK} -55 -6 0 0 0.25 0.25 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CKB dir=in}
L 4 -80 20 -60 20 {}
T {CKB} -55 14 0 0 0.25 0.25 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D dir=in}
L 4 -80 40 -60 40 {}
T {D} -55 34 0 0 0.25 0.25 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VDD dir=inout}
L 4 -80 60 -60 60 {}
T {VDD} -55 54 0 0 0.25 0.25 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
L 4 -80 80 -60 80 {}
T {VSS} -55 74 0 0 0.25 0.25 {}
T {@name} -60 -116 0 0 0.25 0.25 {}
T {@symname} -60 104 0 0 0.25 0.25 {}