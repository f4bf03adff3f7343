v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* gwarm_rowdec_and2.sym  two-input AND predecode gate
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
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 77.5 -32.5 82.5 -27.5 {name=Y dir=out}
L 4 60 -30 80 -30 {}
T {Y} 55 -36 0 1 0.25 0.25 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A dir=in}
L 4 -80 -30 -60 -30 {}
T {A} -55 -36 0 0 0.25 0.25 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=B dir=in}
L 4 -80 -10 -60 -10 {}
T {B} -55 -16 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.25 0.25 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.25 0.25 {}
T {@name} -60 -66 0 0 0.25 0.25 {}
T {@symname} -60 54 0 0 0.25 0.25 {}
