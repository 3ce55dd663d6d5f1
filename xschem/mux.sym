v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
L 7 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
L 7 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN0 dir=inout}
L 7 -100 -20 -80 -20 {}
T {IN0} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN1 dir=inout}
L 7 -100 0 -80 0 {}
T {IN1} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IN2 dir=inout}
L 7 -100 20 -80 20 {}
T {IN2} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SENSE dir=inout}
L 7 -100 40 -80 40 {}
T {SENSE} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=BUS dir=inout}
L 7 80 -60 100 -60 {}
T {BUS} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SEL0 dir=in}
L 7 80 -40 100 -40 {}
T {SEL0} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=SEL1 dir=in}
L 7 80 -20 100 -20 {}
T {SEL1} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=SEL2 dir=in}
L 7 80 0 100 0 {}
T {SEL2} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=SEL3 dir=in}
L 7 80 20 100 20 {}
T {SEL3} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=PULLDOWN dir=in}
L 7 80 40 100 40 {}
T {PULLDOWN} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 -105 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.3 0.3 {hcenter=true}
