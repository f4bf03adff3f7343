v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* gwarm_bitcell.sym  six-transistor bitcell, logic rules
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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WL dir=in}
L 4 -80 -20 -60 -20 {}
T {WL} -55 -26 0 0 0.25 0.25 {}
B 5 77.5 -22.5 82.5 -17.5 {name=BL dir=inout}
L 4 60 -20 80 -20 {}
T {BL} 55 -26 0 1 0.25 0.25 {}
B 5 77.5 -2.5 82.5 2.5 {name=BLB dir=inout}
L 4 60 0 80 0 {}
T {BLB} 55 -6 0 1 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.25 0.25 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.25 0.25 {}
T {@name} -60 -56 0 0 0.25 0.25 {}
T {@symname} -60 44 0 0 0.25 0.25 {}
