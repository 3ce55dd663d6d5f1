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
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=NBIAS}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=APR}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=BR}
T {BIAS LOW} -400 -750 0 0 0.5 0.5 {}
T {M4P REFERENCE} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNG4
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {10 uA from IBIAS, as MNP} 70 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M4R
L=0.55
W=55
nf=10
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
C {devices/lab_pin.sym} 820 30 0 0 {name=l5 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 780 0 0 1 {name=l6 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {M4P density at 10 uA; a plain diode, since M4P and MP3S copy its error alike} 870 20 0 0 0.2 0.2 {}
T {M3P REFERENCE} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP3S
L=0.55
W=110
nf=20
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
C {devices/lab_pin.sym} 20 330 0 0 {name=l9 sig_type=std_logic lab=APR}
C {devices/lab_pin.sym} -20 300 0 1 {name=l10 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {M4P copy at its density, 20 uA rather than 13 for matching} 70 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MPC3
L=2.75
W=420
nf=20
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
C {devices/lab_pin.sym} 820 330 0 0 {name=l13 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 780 300 0 1 {name=l14 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 270 0 0 {name=l15 sig_type=std_logic lab=APR}
C {devices/lab_pin.sym} 820 300 0 0 {name=l16 sig_type=std_logic lab=APR}
T {diode at M1P density, well at source: APR sits where AP does with the input at NBIAS, mid-range at every corner} 870 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNC3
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l17 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -20 500 0 1 {name=l18 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l19 sig_type=std_logic lab=D3R}
C {devices/lab_pin.sym} 20 500 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {at MNC3R density, holds D3R at BR} 70 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M3R
L=4
W=160
nf=20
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
C {devices/lab_pin.sym} 820 470 0 0 {name=l21 sig_type=std_logic lab=D3R}
C {devices/lab_pin.sym} 780 500 0 1 {name=l22 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 530 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 500 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {M3P reference, 0.5 uA/sq so NBIAS clears BR by MNC3's saturation at ss -40 C} 870 520 0 0 0.2 0.2 {}
T {REPLICA COLUMN} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP2S
L=0.55
W=27.5
nf=5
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
C {devices/lab_pin.sym} 20 830 0 0 {name=l25 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -20 800 0 1 {name=l26 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 770 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {5 uA} 70 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNC3R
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 0 {name=l29 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 780 800 0 1 {name=l30 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 820 830 0 0 {name=l31 sig_type=std_logic lab=BR}
C {devices/lab_pin.sym} 820 800 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {VCN one MNC3 Vgs above BR} 870 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M2PR
L=0.15
W=375
nf=10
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
C {devices/lab_pin.sym} 20 970 0 0 {name=l33 sig_type=std_logic lab=BR}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l34 sig_type=std_logic lab=BR}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {M2P density, BR follows BP} 70 1020 0 0 0.2 0.2 {}
