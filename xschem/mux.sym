v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 140 80 140 {}
L 4 -80 -120 -80 140 {}
L 4 80 -120 80 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
L 7 -100 -100 -80 -100 {}
T {VDD} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
L 7 -100 -80 -80 -80 {}
T {VSS} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IN0 dir=inout}
L 7 -100 -60 -80 -60 {}
T {IN0} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN1 dir=inout}
L 7 -100 -40 -80 -40 {}
T {IN1} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN2 dir=inout}
L 7 -100 -20 -80 -20 {}
T {IN2} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SENSE dir=inout}
L 7 -100 0 -80 0 {}
T {SENSE} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IN3 dir=inout}
L 7 -100 20 -80 20 {}
T {IN3} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IN4 dir=inout}
L 7 -100 40 -80 40 {}
T {IN4} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IN5 dir=inout}
L 7 -100 60 -80 60 {}
T {IN5} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IN6 dir=inout}
L 7 -100 80 -80 80 {}
T {IN6} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=BUS dir=inout}
L 7 80 -100 100 -100 {}
T {BUS} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=SEL0 dir=in}
L 7 80 -80 100 -80 {}
T {SEL0} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=SEL1 dir=in}
L 7 80 -60 100 -60 {}
T {SEL1} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SEL2 dir=in}
L 7 80 -40 100 -40 {}
T {SEL2} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=SEL3 dir=in}
L 7 80 -20 100 -20 {}
T {SEL3} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=SEL4 dir=in}
L 7 80 0 100 0 {}
T {SEL4} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=SEL5 dir=in}
L 7 80 20 100 20 {}
T {SEL5} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=SEL6 dir=in}
L 7 80 40 100 40 {}
T {SEL6} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=SEL7 dir=in}
L 7 80 60 100 60 {}
T {SEL7} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=PULLDOWN dir=in}
L 7 80 80 100 80 {}
T {PULLDOWN} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=PARK dir=inout}
L 7 80 100 100 100 {}
T {PARK} 75 94 0 1 0.2 0.2 {}
T {@symname} 0 -145 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 145 0 0 0.3 0.3 {hcenter=true}
