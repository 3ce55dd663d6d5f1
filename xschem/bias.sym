v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 130 130 130 {}
L 4 -130 -10 -130 130 {}
L 4 130 -10 130 130 {}
T {@symname} -40 34 0 0 0.3 0.3 {}
T {@name} 135 -28 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 4 -150 10 -130 10 {}
T {VDD} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 4 -150 30 -130 30 {}
T {VSS} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=IBIAS dir=inout}
L 4 -150 50 -130 50 {}
T {IBIAS} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=PBIAS dir=out}
L 4 -150 70 -130 70 {}
T {PBIAS} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=BR dir=out}
L 4 -150 90 -130 90 {}
T {BR} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=VCN dir=out}
L 4 -150 110 -130 110 {}
T {VCN} -125 106 0 0 0.2 0.2 {}
