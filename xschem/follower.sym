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
L 4 -130 270 130 270 {}
L 4 -130 -10 -130 270 {}
L 4 130 -10 130 270 {}
T {@symname} -40 94 0 0 0.3 0.3 {}
T {@name} 135 -28 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 4 -150 10 -130 10 {}
T {VDD} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 4 -150 30 -130 30 {}
T {VSS} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=EN dir=in}
L 4 -150 50 -130 50 {}
T {EN} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=BUS dir=in}
L 4 -150 70 -130 70 {}
T {BUS} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=B dir=inout}
L 4 -150 90 -130 90 {}
T {B} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=G2 dir=in}
L 4 -150 110 -130 110 {}
T {G2} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=OUT dir=out}
L 4 -150 130 -130 130 {}
T {OUT} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=PAD dir=in}
L 4 -150 150 -130 150 {}
T {PAD} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=NBIAS dir=in}
L 4 -150 170 -130 170 {}
T {NBIAS} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=PBIAS dir=in}
L 4 -150 190 -130 190 {}
T {PBIAS} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=A dir=inout}
L 4 -150 210 -130 210 {}
T {A} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=BR dir=inout}
L 4 -150 230 -130 230 {}
T {BR} -125 226 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=VCN dir=in}
L 4 -150 250 -130 250 {}
T {VCN} -125 246 0 0 0.2 0.2 {}
