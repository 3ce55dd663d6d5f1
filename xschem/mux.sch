v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MUX} -300 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -300 -900 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -870 0 0 {name=p3 lab=VSS}
C {iopin.sym} -300 -810 0 0 {name=p4 lab=IN0}
C {iopin.sym} -300 -780 0 0 {name=p5 lab=IN1}
C {iopin.sym} -300 -750 0 0 {name=p6 lab=IN2}
C {iopin.sym} -300 -720 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -300 -690 0 0 {name=p8 lab=BUS}
C {ipin.sym} -300 -630 0 0 {name=p9 lab=SEL0}
C {ipin.sym} -300 -600 0 0 {name=p10 lab=SEL1}
C {ipin.sym} -300 -570 0 0 {name=p11 lab=SEL2}
C {ipin.sym} -300 -540 0 0 {name=p12 lab=SEL3}
C {ipin.sym} -300 -510 0 0 {name=p13 lab=PULLDOWN}
T {CHANNEL IN0} 40 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=MPI0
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
N 80 -900 40 -900 {lab=SEL0}
C {lab_pin.sym} 40 -900 0 0 {name=l17 sig_type=std_logic lab=SEL0}
N 120 -930 120 -950 {lab=VDD}
C {lab_pin.sym} 120 -950 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 120 -870 120 -850 {lab=SEL0_N}
C {lab_pin.sym} 120 -850 0 1 {name=l21 sig_type=std_logic lab=SEL0_N}
N 120 -900 150 -900 {lab=VDD}
C {lab_pin.sym} 150 -900 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {minimum inverter, light SEL load} 190 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -760 0 0 {name=MNI0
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
N 80 -760 40 -760 {lab=SEL0}
C {lab_pin.sym} 40 -760 0 0 {name=l27 sig_type=std_logic lab=SEL0}
N 120 -790 120 -810 {lab=SEL0_N}
C {lab_pin.sym} 120 -810 0 1 {name=l29 sig_type=std_logic lab=SEL0_N}
N 120 -730 120 -710 {lab=VSS}
C {lab_pin.sym} 120 -710 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 120 -760 150 -760 {lab=VSS}
C {lab_pin.sym} 150 -760 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -560 0 0 {name=MP0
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
N 80 -560 40 -560 {lab=SEL0_N}
C {lab_pin.sym} 40 -560 0 0 {name=l36 sig_type=std_logic lab=SEL0_N}
N 120 -590 120 -610 {lab=BUS}
C {lab_pin.sym} 120 -610 0 1 {name=l38 sig_type=std_logic lab=BUS}
N 120 -530 120 -510 {lab=IN0}
C {lab_pin.sym} 120 -510 0 1 {name=l40 sig_type=std_logic lab=IN0}
N 120 -560 150 -560 {lab=VDD}
C {lab_pin.sym} 150 -560 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {W 4: Ron under 6k at ss_cold, BUS settles in 30 ns} 190 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -400 0 0 {name=MN0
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
N 80 -400 40 -400 {lab=SEL0}
C {lab_pin.sym} 40 -400 0 0 {name=l46 sig_type=std_logic lab=SEL0}
N 120 -430 120 -450 {lab=IN0}
C {lab_pin.sym} 120 -450 0 1 {name=l48 sig_type=std_logic lab=IN0}
N 120 -370 120 -350 {lab=BUS}
C {lab_pin.sym} 120 -350 0 1 {name=l50 sig_type=std_logic lab=BUS}
N 120 -400 150 -400 {lab=VSS}
C {lab_pin.sym} 150 -400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {L 0.5 gives lower Ron than 0.15 near 0.8 V} 190 -420 0 0 0.2 0.2 {}
T {CHANNEL IN1} 460 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -900 0 0 {name=MPI1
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
N 500 -900 460 -900 {lab=SEL1}
C {lab_pin.sym} 460 -900 0 0 {name=l57 sig_type=std_logic lab=SEL1}
N 540 -930 540 -950 {lab=VDD}
C {lab_pin.sym} 540 -950 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 540 -870 540 -850 {lab=SEL1_N}
C {lab_pin.sym} 540 -850 0 1 {name=l61 sig_type=std_logic lab=SEL1_N}
N 540 -900 570 -900 {lab=VDD}
C {lab_pin.sym} 570 -900 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -760 0 0 {name=MNI1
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
N 500 -760 460 -760 {lab=SEL1}
C {lab_pin.sym} 460 -760 0 0 {name=l66 sig_type=std_logic lab=SEL1}
N 540 -790 540 -810 {lab=SEL1_N}
C {lab_pin.sym} 540 -810 0 1 {name=l68 sig_type=std_logic lab=SEL1_N}
N 540 -730 540 -710 {lab=VSS}
C {lab_pin.sym} 540 -710 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 540 -760 570 -760 {lab=VSS}
C {lab_pin.sym} 570 -760 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -560 0 0 {name=MP1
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
N 500 -560 460 -560 {lab=SEL1_N}
C {lab_pin.sym} 460 -560 0 0 {name=l75 sig_type=std_logic lab=SEL1_N}
N 540 -590 540 -610 {lab=BUS}
C {lab_pin.sym} 540 -610 0 1 {name=l77 sig_type=std_logic lab=BUS}
N 540 -530 540 -510 {lab=IN1}
C {lab_pin.sym} 540 -510 0 1 {name=l79 sig_type=std_logic lab=IN1}
N 540 -560 570 -560 {lab=VDD}
C {lab_pin.sym} 570 -560 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -400 0 0 {name=MN1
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
N 500 -400 460 -400 {lab=SEL1}
C {lab_pin.sym} 460 -400 0 0 {name=l84 sig_type=std_logic lab=SEL1}
N 540 -430 540 -450 {lab=IN1}
C {lab_pin.sym} 540 -450 0 1 {name=l86 sig_type=std_logic lab=IN1}
N 540 -370 540 -350 {lab=BUS}
C {lab_pin.sym} 540 -350 0 1 {name=l88 sig_type=std_logic lab=BUS}
N 540 -400 570 -400 {lab=VSS}
C {lab_pin.sym} 570 -400 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {CHANNEL IN2} 880 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -900 0 0 {name=MPI2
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
N 920 -900 880 -900 {lab=SEL2}
C {lab_pin.sym} 880 -900 0 0 {name=l94 sig_type=std_logic lab=SEL2}
N 960 -930 960 -950 {lab=VDD}
C {lab_pin.sym} 960 -950 0 1 {name=l96 sig_type=std_logic lab=VDD}
N 960 -870 960 -850 {lab=SEL2_N}
C {lab_pin.sym} 960 -850 0 1 {name=l98 sig_type=std_logic lab=SEL2_N}
N 960 -900 990 -900 {lab=VDD}
C {lab_pin.sym} 990 -900 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 -760 0 0 {name=MNI2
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
N 920 -760 880 -760 {lab=SEL2}
C {lab_pin.sym} 880 -760 0 0 {name=l103 sig_type=std_logic lab=SEL2}
N 960 -790 960 -810 {lab=SEL2_N}
C {lab_pin.sym} 960 -810 0 1 {name=l105 sig_type=std_logic lab=SEL2_N}
N 960 -730 960 -710 {lab=VSS}
C {lab_pin.sym} 960 -710 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 960 -760 990 -760 {lab=VSS}
C {lab_pin.sym} 990 -760 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -560 0 0 {name=MP2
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
N 920 -560 880 -560 {lab=SEL2_N}
C {lab_pin.sym} 880 -560 0 0 {name=l112 sig_type=std_logic lab=SEL2_N}
N 960 -590 960 -610 {lab=BUS}
C {lab_pin.sym} 960 -610 0 1 {name=l114 sig_type=std_logic lab=BUS}
N 960 -530 960 -510 {lab=IN2}
C {lab_pin.sym} 960 -510 0 1 {name=l116 sig_type=std_logic lab=IN2}
N 960 -560 990 -560 {lab=VDD}
C {lab_pin.sym} 990 -560 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -400 0 0 {name=MN2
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
N 920 -400 880 -400 {lab=SEL2}
C {lab_pin.sym} 880 -400 0 0 {name=l121 sig_type=std_logic lab=SEL2}
N 960 -430 960 -450 {lab=IN2}
C {lab_pin.sym} 960 -450 0 1 {name=l123 sig_type=std_logic lab=IN2}
N 960 -370 960 -350 {lab=BUS}
C {lab_pin.sym} 960 -350 0 1 {name=l125 sig_type=std_logic lab=BUS}
N 960 -400 990 -400 {lab=VSS}
C {lab_pin.sym} 990 -400 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {CHANNEL SENSE} 1300 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -900 0 0 {name=MPI3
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
N 1340 -900 1300 -900 {lab=SEL3}
C {lab_pin.sym} 1300 -900 0 0 {name=l131 sig_type=std_logic lab=SEL3}
N 1380 -930 1380 -950 {lab=VDD}
C {lab_pin.sym} 1380 -950 0 1 {name=l133 sig_type=std_logic lab=VDD}
N 1380 -870 1380 -850 {lab=SEL3_N}
C {lab_pin.sym} 1380 -850 0 1 {name=l135 sig_type=std_logic lab=SEL3_N}
N 1380 -900 1410 -900 {lab=VDD}
C {lab_pin.sym} 1410 -900 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -760 0 0 {name=MNI3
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
N 1340 -760 1300 -760 {lab=SEL3}
C {lab_pin.sym} 1300 -760 0 0 {name=l140 sig_type=std_logic lab=SEL3}
N 1380 -790 1380 -810 {lab=SEL3_N}
C {lab_pin.sym} 1380 -810 0 1 {name=l142 sig_type=std_logic lab=SEL3_N}
N 1380 -730 1380 -710 {lab=VSS}
C {lab_pin.sym} 1380 -710 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 1380 -760 1410 -760 {lab=VSS}
C {lab_pin.sym} 1410 -760 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -560 0 0 {name=MP3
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
N 1340 -560 1300 -560 {lab=SEL3_N}
C {lab_pin.sym} 1300 -560 0 0 {name=l149 sig_type=std_logic lab=SEL3_N}
N 1380 -590 1380 -610 {lab=BUS}
C {lab_pin.sym} 1380 -610 0 1 {name=l151 sig_type=std_logic lab=BUS}
N 1380 -530 1380 -510 {lab=SENSE}
C {lab_pin.sym} 1380 -510 0 1 {name=l153 sig_type=std_logic lab=SENSE}
N 1380 -560 1410 -560 {lab=VDD}
C {lab_pin.sym} 1410 -560 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -400 0 0 {name=MN3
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
N 1340 -400 1300 -400 {lab=SEL3}
C {lab_pin.sym} 1300 -400 0 0 {name=l158 sig_type=std_logic lab=SEL3}
N 1380 -430 1380 -450 {lab=SENSE}
C {lab_pin.sym} 1380 -450 0 1 {name=l160 sig_type=std_logic lab=SENSE}
N 1380 -370 1380 -350 {lab=BUS}
C {lab_pin.sym} 1380 -350 0 1 {name=l162 sig_type=std_logic lab=BUS}
N 1380 -400 1410 -400 {lab=VSS}
C {lab_pin.sym} 1410 -400 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {BUS PULL-DOWN} 1780 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -560 0 0 {name=MNPD
W=0.42
L=1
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
N 1780 -560 1740 -560 {lab=PULLDOWN}
C {lab_pin.sym} 1740 -560 0 0 {name=l168 sig_type=std_logic lab=PULLDOWN}
N 1820 -590 1820 -610 {lab=BUS}
C {lab_pin.sym} 1820 -610 0 1 {name=l170 sig_type=std_logic lab=BUS}
N 1820 -530 1820 -510 {lab=VSS}
C {lab_pin.sym} 1820 -510 0 1 {name=l172 sig_type=std_logic lab=VSS}
N 1820 -560 1850 -560 {lab=VSS}
C {lab_pin.sym} 1850 -560 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {standard Vt, L 1: pA of leakage from a live BUS} 1890 -580 0 0 0.2 0.2 {}
