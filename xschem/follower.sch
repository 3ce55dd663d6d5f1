v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=BUS}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=B}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=G2}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=PAD}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=NBIAS}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=PBIAS}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=A}
C {devices/iopin.sym} -400 -270 0 0 {name=p12 lab=BR}
C {devices/ipin.sym} -400 -240 0 0 {name=p13 lab=VCN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=3
W=80
nf=8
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=A}
T {input, bulk at A, L = 3 for gm1/gds1 near 180 at tt, W/L 27 keeps Vgs1 low for M4 at 0.8 V} 70 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M11
L=3
W=80
nf=8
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=G11}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=A}
T {level shift, same device as M1 (I11 = I1), gate senses PAD through MSN11 and MSP11} 470 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M2
L=0.5
W=48
nf=6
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
C {devices/lab_pin.sym} 20 -370 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 -400 0 1 {name=l12 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l13 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {feedback device, six 8 um fingers, one matches M2R} 70 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MH
L=0.5
W=64
nf=8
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
C {devices/lab_pin.sym} 20 -670 0 0 {name=l15 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} -20 -700 0 1 {name=l16 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {standard-Vt header, L = 0.5 keeps off leakage in the nA range at ff 105 C; eight fingers leave M1 its headroom at 1.2 V at sf, 1.62 V, -40 C} 70 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -370 0 0 {name=l19 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l20 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {single device, W/L 93 for Vdsat near 0.15 V because Vsd3 = Vsg2} 470 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M4
L=4
W=480
nf=48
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} -20 400 0 1 {name=l24 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {I1 + I11, W/L 120 for Vdsat 0.07 V at ss -40 C, L = 4 sets gds4} 70 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -400 0 0 {name=RZ
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l27 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l28 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {Rz at L 4.5, three quarters of L 6 (6.8 kohm at tt); once the twin's gate left the pad, L 6 kept only 39.9 deg at ss_cold into 2 pF} 870 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=CC1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l30 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {Cc, ten 2.07 pF plates, bottom plate at VDD; the ninth and tenth hold Q at 20 pF now that Rz is shorter} 1070 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=CC2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l32 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=CC3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l34 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -400 0 0 {name=CC4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l36 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=CC5 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l38 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -400 0 0 {name=CC6 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l40 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -400 0 0 {name=CC7 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=l42 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 2200 -370 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -400 0 0 {name=CC8 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l44 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -400 0 0 {name=CC9 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -430 0 0 {name=l132 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 2600 -370 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -400 0 0 {name=CC10 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -430 0 0 {name=l134 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 2800 -370 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=RIN
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l136 sig_type=std_logic lab=G1S}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l137 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {input resistor, the same poly as Rz (about 5 kohm at tt); with the shunt it is a pole under the follower's 2 pF peak whatever drives the node, and held within 0.9 dB into 20 pF at ff_hot from 10 kohm} 1370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CIN model=cap_mim_m3_1 W=18.7 L=18.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l46 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {input shunt of 0.7 pF to VSS, damps the resonance of the 10 kohm source with M1 gate; it swings with the input, so it is as small as the 20 pF peaking at ss_cold_low allows, and returned to A it gave 2.4 dB into 2 pF at ff_hot} 1070 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MIP
L=0.15
W=2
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
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l68 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1180 -700 0 1 {name=l69 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {enable inverter} 1270 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1000 0 0 {name=MIN
L=0.15
W=1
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
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=l72 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1180 -1000 0 1 {name=l73 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=ME3
L=0.15
W=40
nf=4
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
C {devices/lab_pin.sym} 420 -130 0 0 {name=l80 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l81 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l82 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {M3 drain switch, 6 mV at ff 105 C where Vsd3 = Vsg2 is 0.3 V; at ss -40 C it runs saturated with 0.25 V while M3 keeps 0.4 V of margin} 470 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=ME4
L=0.15
W=48
nf=8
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l84 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 200 0 1 {name=l85 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 230 0 0 {name=l86 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 420 200 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {M4 drain switch, 3.7 mV at 120 uA, taken from the margin of M4} 470 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPB
L=0.15
W=4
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
C {devices/lab_pin.sym} 820 -130 0 0 {name=l88 sig_type=std_logic lab=BR}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l89 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l90 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {with MNB, parks B and Cc at BR, the replica of B, while disabled, so the loop wakes at its operating point} 870 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MNB
L=0.15
W=4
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
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l92 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l93 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l94 sig_type=std_logic lab=BR}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {n side of the B park switch, conducts where B sits low at ss and 1.62 V} 1670 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 200 0 0 {name=MSN
L=0.15
W=4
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
C {devices/lab_pin.sym} -980 170 0 0 {name=l96 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} -1020 200 0 1 {name=l97 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -980 230 0 0 {name=l98 sig_type=std_logic lab=G1S}
C {devices/lab_pin.sym} -980 200 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {n side of the input switch, W 4 for Ron under 300 ohm at ff 105 C} -930 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -100 0 0 {name=MSP
L=0.35
W=16
nf=2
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
C {devices/lab_pin.sym} -980 -130 0 0 {name=l100 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} -1020 -100 0 1 {name=l101 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -980 -70 0 0 {name=l102 sig_type=std_logic lab=G1S}
C {devices/lab_pin.sym} -980 -100 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {p side of the input switch, W 16 for Ron under 900 ohm from 0.8 to 1.2 V at ss 1.62 V -40 C} -930 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 500 0 0 {name=MGL
L=1
W=0.42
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
C {devices/lab_pin.sym} -980 470 0 0 {name=l104 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -1020 500 0 1 {name=l105 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -980 530 0 0 {name=l106 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -980 500 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {n side of the G1 park at VCN while disabled, mid-range; at L 1 its kick on VCN leaves IBIAS no lower than M4's drain switch already takes it} -930 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 200 0 0 {name=MSN11
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} -580 170 0 0 {name=l108 sig_type=std_logic lab=PAD}
C {devices/lab_pin.sym} -620 200 0 1 {name=l109 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -580 230 0 0 {name=l110 sig_type=std_logic lab=G11}
C {devices/lab_pin.sym} -580 200 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {n side of the sense switch, takes M11 off PAD while disabled; W 12 with MSP11 for the 20 pF peaking at ss_cold_low, which W 8 took to 0.92 dB} -530 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -100 0 0 {name=MSP11
L=1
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
C {devices/lab_pin.sym} -580 -130 0 0 {name=l112 sig_type=std_logic lab=PAD}
C {devices/lab_pin.sym} -620 -100 0 1 {name=l113 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -580 -70 0 0 {name=l114 sig_type=std_logic lab=G11}
C {devices/lab_pin.sym} -580 -100 0 0 {name=l115 sig_type=std_logic lab=PAD}
T {p side of the sense switch, lvt at L 1: at L 0.35 a Hi-Z pad at VDD leaked 3 uA through it at ff 105 C. Its n-well on PAD removes the body effect that left it near off at 1.0 V, 1.62 V, -40 C} -530 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 500 0 0 {name=MGL11
L=1
W=0.42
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
C {devices/lab_pin.sym} -580 470 0 0 {name=l116 sig_type=std_logic lab=G11}
C {devices/lab_pin.sym} -620 500 0 1 {name=l117 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -580 530 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 500 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {parks G11 at VSS while disabled, so M11 stays off with OUT anywhere in the twin's range, and the keeper current never comes from or goes to OUT} -530 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MK
L=4
W=48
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
C {devices/lab_pin.sym} 20 770 0 0 {name=l120 sig_type=std_logic lab=DK}
C {devices/lab_pin.sym} -20 800 0 1 {name=l121 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 830 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {keeper, 12 uA at M4 density while disabled, so A parks about 0.1 V above its working level below G1 and a connection draws little charge through Cgs1} 70 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MKS
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 770 0 0 {name=l124 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 800 0 1 {name=l125 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 420 830 0 0 {name=l126 sig_type=std_logic lab=DK}
C {devices/lab_pin.sym} 420 800 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {keeper switch, open while the follower observes} 470 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1400 500 0 0 {name=MGP
L=1
W=0.42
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
C {devices/lab_pin.sym} -1380 470 0 0 {name=l128 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -1420 500 0 1 {name=l129 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1380 530 0 0 {name=l130 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -1380 500 0 0 {name=l131 sig_type=std_logic lab=VDD}
T {p side of the G1 park, brings G1 down from 1.2 V at ss 1.62 V where MGL is nearly off} -1330 520 0 0 0.2 0.2 {}
