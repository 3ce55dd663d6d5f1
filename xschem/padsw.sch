v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAD SWITCHES} -300 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -300 -900 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -870 0 0 {name=p3 lab=VSS}
C {iopin.sym} -300 -840 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 -810 0 0 {name=p5 lab=PAD}
C {iopin.sym} -300 -780 0 0 {name=p6 lab=BUS}
C {ipin.sym} -300 -720 0 0 {name=p7 lab=OBSERVE}
C {ipin.sym} -300 -690 0 0 {name=p8 lab=FORCE}
T {OUTPUT SWITCH} 40 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=MPOA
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
N 80 -900 40 -900 {lab=OBSERVE}
C {lab_pin.sym} 40 -900 0 0 {name=l12 sig_type=std_logic lab=OBSERVE}
N 120 -930 120 -950 {lab=VDD}
C {lab_pin.sym} 120 -950 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 120 -870 120 -850 {lab=OBSERVE_N}
C {lab_pin.sym} 120 -850 0 1 {name=l16 sig_type=std_logic lab=OBSERVE_N}
N 120 -900 150 -900 {lab=VDD}
C {lab_pin.sym} 150 -900 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {minimum input stage} 190 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -760 0 0 {name=MNOA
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
N 80 -760 40 -760 {lab=OBSERVE}
C {lab_pin.sym} 40 -760 0 0 {name=l22 sig_type=std_logic lab=OBSERVE}
N 120 -790 120 -810 {lab=OBSERVE_N}
C {lab_pin.sym} 120 -810 0 1 {name=l24 sig_type=std_logic lab=OBSERVE_N}
N 120 -730 120 -710 {lab=VSS}
C {lab_pin.sym} 120 -710 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 120 -760 150 -760 {lab=VSS}
C {lab_pin.sym} 150 -760 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 -900 0 0 {name=MPOB
W=2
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
N 500 -900 460 -900 {lab=OBSERVE_N}
C {lab_pin.sym} 460 -900 0 0 {name=l31 sig_type=std_logic lab=OBSERVE_N}
N 540 -930 540 -950 {lab=VDD}
C {lab_pin.sym} 540 -950 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 540 -870 540 -850 {lab=OBSERVE_ON}
C {lab_pin.sym} 540 -850 0 1 {name=l35 sig_type=std_logic lab=OBSERVE_ON}
N 540 -900 570 -900 {lab=VDD}
C {lab_pin.sym} 570 -900 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {buffers for the pF switch gates} 610 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -760 0 0 {name=MNOB
W=1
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
N 500 -760 460 -760 {lab=OBSERVE_N}
C {lab_pin.sym} 460 -760 0 0 {name=l41 sig_type=std_logic lab=OBSERVE_N}
N 540 -790 540 -810 {lab=OBSERVE_ON}
C {lab_pin.sym} 540 -810 0 1 {name=l43 sig_type=std_logic lab=OBSERVE_ON}
N 540 -730 540 -710 {lab=VSS}
C {lab_pin.sym} 540 -710 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 540 -760 570 -760 {lab=VSS}
C {lab_pin.sym} 570 -760 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 -900 0 0 {name=MPOC
W=4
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
N 920 -900 880 -900 {lab=OBSERVE_ON}
C {lab_pin.sym} 880 -900 0 0 {name=l50 sig_type=std_logic lab=OBSERVE_ON}
N 960 -930 960 -950 {lab=VDD}
C {lab_pin.sym} 960 -950 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 960 -870 960 -850 {lab=OBSERVE_OFF}
C {lab_pin.sym} 960 -850 0 1 {name=l54 sig_type=std_logic lab=OBSERVE_OFF}
N 960 -900 990 -900 {lab=VDD}
C {lab_pin.sym} 990 -900 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 -760 0 0 {name=MNOC
W=2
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
N 920 -760 880 -760 {lab=OBSERVE_ON}
C {lab_pin.sym} 880 -760 0 0 {name=l59 sig_type=std_logic lab=OBSERVE_ON}
N 960 -790 960 -810 {lab=OBSERVE_OFF}
C {lab_pin.sym} 960 -810 0 1 {name=l61 sig_type=std_logic lab=OBSERVE_OFF}
N 960 -730 960 -710 {lab=VSS}
C {lab_pin.sym} 960 -710 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 960 -760 990 -760 {lab=VSS}
C {lab_pin.sym} 990 -760 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -900 0 0 {name=MPO
W=200
L=1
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
N 1340 -900 1300 -900 {lab=OBSERVE_OFF}
C {lab_pin.sym} 1300 -900 0 0 {name=l68 sig_type=std_logic lab=OBSERVE_OFF}
N 1380 -930 1380 -950 {lab=PAD}
C {lab_pin.sym} 1380 -950 0 1 {name=l70 sig_type=std_logic lab=PAD}
N 1380 -870 1380 -850 {lab=OUT}
C {lab_pin.sym} 1380 -850 0 1 {name=l72 sig_type=std_logic lab=OUT}
N 1380 -900 1410 -900 {lab=VDD}
C {lab_pin.sym} 1410 -900 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {L 1: OUT floats in Hi-Z, so its off current has nowhere to go, and L 4 put a pole inside the loop at 1.0 V and 1.62 V. W 200 for 2 pF at ss, 1.98 V} 1450 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -760 0 0 {name=MNO
W=120
L=0.5
nf=12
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
N 1340 -760 1300 -760 {lab=OBSERVE_ON}
C {lab_pin.sym} 1300 -760 0 0 {name=l78 sig_type=std_logic lab=OBSERVE_ON}
N 1380 -790 1380 -810 {lab=OUT}
C {lab_pin.sym} 1380 -810 0 1 {name=l80 sig_type=std_logic lab=OUT}
N 1380 -730 1380 -710 {lab=PAD}
C {lab_pin.sym} 1380 -710 0 1 {name=l82 sig_type=std_logic lab=PAD}
N 1380 -760 1410 -760 {lab=VSS}
C {lab_pin.sym} 1410 -760 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {lvt NMOS, wide for 0.8 to 1.0 V at 1.62 V, where its resistance sits inside the loop; OUT floats in Hi-Z, so its off current has nowhere to go} 1450 -780 0 0 0.2 0.2 {}
T {FORCE SWITCH} 40 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MPFA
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
N 80 -200 40 -200 {lab=FORCE}
C {lab_pin.sym} 40 -200 0 0 {name=l89 sig_type=std_logic lab=FORCE}
N 120 -230 120 -250 {lab=VDD}
C {lab_pin.sym} 120 -250 0 1 {name=l91 sig_type=std_logic lab=VDD}
N 120 -170 120 -150 {lab=FORCE_N}
C {lab_pin.sym} 120 -150 0 1 {name=l93 sig_type=std_logic lab=FORCE_N}
N 120 -200 150 -200 {lab=VDD}
C {lab_pin.sym} 150 -200 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MNFA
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
N 80 -60 40 -60 {lab=FORCE}
C {lab_pin.sym} 40 -60 0 0 {name=l98 sig_type=std_logic lab=FORCE}
N 120 -90 120 -110 {lab=FORCE_N}
C {lab_pin.sym} 120 -110 0 1 {name=l100 sig_type=std_logic lab=FORCE_N}
N 120 -30 120 -10 {lab=VSS}
C {lab_pin.sym} 120 -10 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 120 -60 150 -60 {lab=VSS}
C {lab_pin.sym} 150 -60 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 0 {name=MPFB
W=2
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
N 500 -200 460 -200 {lab=FORCE_N}
C {lab_pin.sym} 460 -200 0 0 {name=l107 sig_type=std_logic lab=FORCE_N}
N 540 -230 540 -250 {lab=VDD}
C {lab_pin.sym} 540 -250 0 1 {name=l109 sig_type=std_logic lab=VDD}
N 540 -170 540 -150 {lab=FORCE_ON}
C {lab_pin.sym} 540 -150 0 1 {name=l111 sig_type=std_logic lab=FORCE_ON}
N 540 -200 570 -200 {lab=VDD}
C {lab_pin.sym} 570 -200 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -60 0 0 {name=MNFB
W=1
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
N 500 -60 460 -60 {lab=FORCE_N}
C {lab_pin.sym} 460 -60 0 0 {name=l116 sig_type=std_logic lab=FORCE_N}
N 540 -90 540 -110 {lab=FORCE_ON}
C {lab_pin.sym} 540 -110 0 1 {name=l118 sig_type=std_logic lab=FORCE_ON}
N 540 -30 540 -10 {lab=VSS}
C {lab_pin.sym} 540 -10 0 1 {name=l120 sig_type=std_logic lab=VSS}
N 540 -60 570 -60 {lab=VSS}
C {lab_pin.sym} 570 -60 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 -200 0 0 {name=MPFC
W=4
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
N 920 -200 880 -200 {lab=FORCE_ON}
C {lab_pin.sym} 880 -200 0 0 {name=l125 sig_type=std_logic lab=FORCE_ON}
N 960 -230 960 -250 {lab=VDD}
C {lab_pin.sym} 960 -250 0 1 {name=l127 sig_type=std_logic lab=VDD}
N 960 -170 960 -150 {lab=FORCE_OFF}
C {lab_pin.sym} 960 -150 0 1 {name=l129 sig_type=std_logic lab=FORCE_OFF}
N 960 -200 990 -200 {lab=VDD}
C {lab_pin.sym} 990 -200 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 -60 0 0 {name=MNFC
W=2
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
N 920 -60 880 -60 {lab=FORCE_ON}
C {lab_pin.sym} 880 -60 0 0 {name=l134 sig_type=std_logic lab=FORCE_ON}
N 960 -90 960 -110 {lab=FORCE_OFF}
C {lab_pin.sym} 960 -110 0 1 {name=l136 sig_type=std_logic lab=FORCE_OFF}
N 960 -30 960 -10 {lab=VSS}
C {lab_pin.sym} 960 -10 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 960 -60 990 -60 {lab=VSS}
C {lab_pin.sym} 990 -60 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -200 0 0 {name=MPF
W=40
L=4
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
N 1340 -200 1300 -200 {lab=FORCE_OFF}
C {lab_pin.sym} 1300 -200 0 0 {name=l143 sig_type=std_logic lab=FORCE_OFF}
N 1380 -230 1380 -250 {lab=BUS}
C {lab_pin.sym} 1380 -250 0 1 {name=l145 sig_type=std_logic lab=BUS}
N 1380 -170 1380 -150 {lab=PAD}
C {lab_pin.sym} 1380 -150 0 1 {name=l147 sig_type=std_logic lab=PAD}
N 1380 -200 1410 -200 {lab=VDD}
C {lab_pin.sym} 1410 -200 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {static use, Ron under 5k at ss_cold, 19 nA at ff_hot} 1450 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -60 0 0 {name=MNF
W=40
L=0.5
nf=4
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
N 1340 -60 1300 -60 {lab=FORCE_ON}
C {lab_pin.sym} 1300 -60 0 0 {name=l153 sig_type=std_logic lab=FORCE_ON}
N 1380 -90 1380 -110 {lab=PAD}
C {lab_pin.sym} 1380 -110 0 1 {name=l155 sig_type=std_logic lab=PAD}
N 1380 -30 1380 -10 {lab=BUS}
C {lab_pin.sym} 1380 -10 0 1 {name=l157 sig_type=std_logic lab=BUS}
N 1380 -60 1410 -60 {lab=VSS}
C {lab_pin.sym} 1410 -60 0 1 {name=l159 sig_type=std_logic lab=VSS}
