v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* gwarm_pulsegen.sym  self-timed word-line pulse and sense enable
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
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=START dir=in}
L 4 -80 -50 -60 -50 {}
T {START} -55 -56 0 0 0.25 0.25 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=RD dir=in}
L 4 -80 -30 -60 -30 {}
T {RD} -55 -36 0 0 0.25 0.25 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=TRIM0 dir=in}
L 4 -80 -10 -60 -10 {}
T {TRIM0} -55 -16 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=TRIM1 dir=in}
L 4 -80 10 -60 10 {}
T {TRIM1} -55 4 0 0 0.25 0.25 {}
B 5 77.5 -52.5 82.5 -47.5 {name=WLEN dir=out}
L 4 60 -50 80 -50 {}
T {WLEN} 55 -56 0 1 0.25 0.25 {}
B 5 77.5 -32.5 82.5 -27.5 {name=SAE dir=out}
L 4 60 -30 80 -30 {}
T {SAE} 55 -36 0 1 0.25 0.25 {}
B 5 77.5 -12.5 82.5 -7.5 {name=ISOE dir=out}
L 4 60 -10 80 -10 {}
T {ISOE} 55 -16 0 1 0.25 0.25 {}
B 5 77.5 7.5 82.5 12.5 {name=DONE dir=out}
L 4 60 10 80 10 {}
T {DONE} 55 4 0 1 0.25 0.25 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
L 4 -80 30 -60 30 {}
T {VDD} -55 24 0 0 0.25 0.25 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 4 -80 50 -60 50 {}
T {VSS} -55 44 0 0 0.25 0.25 {}
T {@name} -60 -86 0 0 0.25 0.25 {}
T {@symname} -60 74 0 0 0.25 0.25 {}
