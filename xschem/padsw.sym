v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
L 7 -100 -50 -80 -50 {}
T {VDD} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
L 7 -100 -30 -80 -30 {}
T {VSS} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=OUT dir=inout}
L 7 -100 -10 -80 -10 {}
T {OUT} -75 -16 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=PAD dir=inout}
L 7 80 -50 100 -50 {}
T {PAD} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=BUS dir=inout}
L 7 80 -30 100 -30 {}
T {BUS} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=OBSERVE dir=in}
L 7 -100 10 -80 10 {}
T {OBSERVE} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=FORCE dir=in}
L 7 -100 30 -80 30 {}
T {FORCE} -75 24 0 0 0.2 0.2 {}
T {@symname} 0 -95 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.3 0.3 {hcenter=true}
