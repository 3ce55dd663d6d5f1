v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MUX CHANNEL} -300 -1100 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -870 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -840 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -300 -810 0 0 {name=p4 lab=BUS}
C {devices/ipin.sym} -300 -780 0 0 {name=p5 lab=SEL}
T {INVERTER} 40 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=MPI
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 80 -900 40 -900 {lab=SEL}
C {devices/lab_pin.sym} 40 -900 0 0 {name=l1 sig_type=std_logic lab=SEL}
N 120 -930 120 -950 {lab=VDD}
C {devices/lab_pin.sym} 120 -950 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 120 -870 120 -850 {lab=SEL_N}
C {devices/lab_pin.sym} 120 -850 0 1 {name=l3 sig_type=std_logic lab=SEL_N}
N 120 -900 150 -900 {lab=VDD}
C {devices/lab_pin.sym} 150 -900 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum inverter, light load on the register's line} 190 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -760 0 0 {name=MNI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 80 -760 40 -760 {lab=SEL}
C {devices/lab_pin.sym} 40 -760 0 0 {name=l5 sig_type=std_logic lab=SEL}
N 120 -790 120 -810 {lab=SEL_N}
C {devices/lab_pin.sym} 120 -810 0 1 {name=l6 sig_type=std_logic lab=SEL_N}
N 120 -730 120 -710 {lab=VSS}
C {devices/lab_pin.sym} 120 -710 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 120 -760 150 -760 {lab=VSS}
C {devices/lab_pin.sym} 150 -760 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {an open gate leaks under 60 pA from 0.2 to 1.2 V at ff, 105 C} 190 -760 0 0 0.2 0.2 {}
T {TRANSMISSION GATE} 40 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -560 0 0 {name=MP
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 80 -560 40 -560 {lab=SEL_N}
C {devices/lab_pin.sym} 40 -560 0 0 {name=l9 sig_type=std_logic lab=SEL_N}
N 120 -590 120 -610 {lab=BUS}
C {devices/lab_pin.sym} 120 -610 0 1 {name=l10 sig_type=std_logic lab=BUS}
N 120 -530 120 -510 {lab=IN}
C {devices/lab_pin.sym} 120 -510 0 1 {name=l11 sig_type=std_logic lab=IN}
N 120 -560 150 -560 {lab=VDD}
C {devices/lab_pin.sym} 150 -560 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {lvt, W 4: Ron at most 5.7k at ss_cold (0.9 V), BUS settles in 30 ns} 190 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -400 0 0 {name=MN
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 80 -400 40 -400 {lab=SEL}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l13 sig_type=std_logic lab=SEL}
N 120 -430 120 -450 {lab=IN}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l14 sig_type=std_logic lab=IN}
N 120 -370 120 -350 {lab=BUS}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l15 sig_type=std_logic lab=BUS}
N 120 -400 150 -400 {lab=VSS}
C {devices/lab_pin.sym} 150 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {lvt, L 0.5 gives lower Ron than 0.15 near 0.8 V; 1.1k alone at 0.2 V at ss_cold} 190 -420 0 0 0.2 0.2 {}
