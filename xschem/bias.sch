v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=PBIAS}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=BR}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MNR
L=4
W=40
nf=4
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
C {devices/lab_pin.sym} 20 -730 0 0 {name=l1 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} -20 -700 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IBIAS reference at M4 density, drain NR near A at the low end of the input range} 70 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MNRC
L=1
W=40
nf=4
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
C {devices/lab_pin.sym} 420 -730 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 380 -700 0 1 {name=l6 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l7 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {cascode, wide for weak inversion so that NR moves little with IBIAS} 470 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MCD
L=2
W=0.8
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
C {devices/lab_pin.sym} 820 -730 0 0 {name=l9 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 780 -700 0 1 {name=l10 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {VCN, W/L 0.4 puts VCN at 1.0 to 1.05 V, the middle of the follower's range where G1 parks, with NR near 0.35 to 0.42 V} 870 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MPV
L=1
W=10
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
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l13 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1180 -700 0 1 {name=l14 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {feeds MCD} 1270 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MP0
L=1
W=10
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
C {devices/lab_pin.sym} 1620 -670 0 0 {name=l17 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1580 -700 0 1 {name=l18 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1620 -730 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -700 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS reference for MPV} 1670 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNP
L=4
W=40
nf=4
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
C {devices/lab_pin.sym} 20 -430 0 0 {name=l21 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -20 -400 0 1 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {feeds MP0} 70 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MHR
L=0.5
W=10.67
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
C {devices/lab_pin.sym} 420 -370 0 0 {name=l25 sig_type=std_logic lab=S2R}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {header at MH's density for M2R's current, in triode as MH is} 470 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M2R
L=0.5
W=8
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
C {devices/lab_pin.sym} 820 -370 0 0 {name=l29 sig_type=std_logic lab=BR}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l30 sig_type=std_logic lab=BR}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l31 sig_type=std_logic lab=S2R}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {one M2 finger at M2 density, BR follows B} 870 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MCR
L=0.35
W=32
nf=4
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
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l33 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l34 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l35 sig_type=std_logic lab=BR}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {MPC at a sixth of its current, VC = BR - Vsg} 1270 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MNVC
L=4
W=40
nf=4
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
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l37 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1580 -400 0 1 {name=l38 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {replica column sink} 1670 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3R
L=1.5
W=140
nf=14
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
C {devices/lab_pin.sym} 20 -70 0 0 {name=l41 sig_type=std_logic lab=D3R}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l42 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {M3 reference, same device as M3} 70 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPC
L=0.35
W=192
nf=24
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
C {devices/lab_pin.sym} 420 -70 0 0 {name=l45 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l46 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l47 sig_type=std_logic lab=D3R}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {holds D3R at B, L = 0.35 keeps VC above the knee of MNVC at ss -40 C} 470 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNG
L=4
W=238.8
nf=24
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
C {devices/lab_pin.sym} 820 -130 0 0 {name=l49 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l50 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {I3 = 6 IBIAS, drain on PBIAS so that its gds raises I3 as B rises and cancels the gds1 term, 9.95 um fingers center the error} 870 -80 0 0 0.2 0.2 {}
