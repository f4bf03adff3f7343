v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* gwarm_sense.sym  isolated latch sense amplifier and output latch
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 77.5 -42.5 82.5 -37.5 {name=BL dir=inout}
L 4 60 -40 80 -40 {}
T {BL} 55 -46 0 1 0.25 0.25 {}
B 5 77.5 -22.5 82.5 -17.5 {name=BLB dir=inout}
L 4 60 -20 80 -20 {}
T {BLB} 55 -26 0 1 0.25 0.25 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SAE dir=in}
L 4 -80 -40 -60 -40 {}
T {SAE} -55 -46 0 0 0.25 0.25 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ISOG dir=in}
L 4 -80 -20 -60 -20 {}
T {ISOG} -55 -26 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RST_N dir=in}
L 4 -80 0 -60 0 {}
T {RST_N} -55 -6 0 0 0.25 0.25 {}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
L 4 60 0 80 0 {}
T {Q} 55 -6 0 1 0.25 0.25 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
L 4 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.25 0.25 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.25 0.25 {}
T {@name} -60 -76 0 0 0.25 0.25 {}
T {@symname} -60 64 0 0 0.25 0.25 {}