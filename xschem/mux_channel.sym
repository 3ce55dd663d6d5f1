v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
L 7 -80 -40 -60 -40 {}
T {VDD} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
L 7 -80 -20 -60 -20 {}
T {VSS} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=inout}
L 7 -80 0 -60 0 {}
T {IN} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=BUS dir=inout}
L 7 60 0 80 0 {}
T {BUS} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SEL dir=in}
L 7 -80 20 -60 20 {}
T {SEL} -55 14 0 0 0.2 0.2 {}
T {@symname} 0 -75 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 55 0 0 0.3 0.3 {hcenter=true}
