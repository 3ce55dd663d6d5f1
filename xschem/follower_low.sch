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
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=BP}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=G2P}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=PAD}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=PBIAS}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=NBIAS}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=AP}
C {devices/ipin.sym} -400 -270 0 0 {name=p12 lab=APR}
C {devices/ipin.sym} -400 -240 0 0 {name=p13 lab=BR}
T {FOLLOWER LOW} -400 -750 0 0 0.5 0.5 {}
T {INPUT PAIR} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1P
L=2.75
W=273
nf=13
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=AP}
T {0.13 uA/sq at 13 uA keeps Vsg1P low enough for a 0.82 V top at ss, 1.62 V, -40 C; L 2.75 for gm/gds at ff 105 C} 70 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M11P
L=2.75
W=1638
nf=78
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
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=G11P}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=AP}
T {M1P density at 78 uA, I11 = 6 I1 so that I4 slews the pad up while I3 barely discharges Cc} 70 220 0 0 0.2 0.2 {}
T {CURRENT SOURCES} 800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M4P
L=0.55
W=495
nf=90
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
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {I1 + I11, weak inversion for 0.1 V of headroom at the top; L 0.55 sets gds4 against gds1; 90 fingers centre the error} 870 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=ME4
L=0.15
W=60
nf=12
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
C {devices/lab_pin.sym} 820 230 0 0 {name=l13 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 780 200 0 1 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 170 0 0 {name=l15 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 820 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {M4P drain switch} 870 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M3P
L=4
W=104
nf=13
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
C {devices/lab_pin.sym} 820 370 0 0 {name=l17 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 780 400 0 1 {name=l18 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 430 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {I1, 13 of M3R's 20 fingers} 870 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=ME3
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 820 570 0 0 {name=l21 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 780 600 0 1 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 630 0 0 {name=l23 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 820 600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {M3P drain switch} 870 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=ME1
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 820 770 0 0 {name=l25 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 780 800 0 1 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 830 0 0 {name=l27 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 820 800 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {M1P drain switch, so no current flows from AP's park into BP while disabled} 870 820 0 0 0.2 0.2 {}
T {OUTPUT DEVICE} 1600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M2P
L=0.15
W=5850
nf=156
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
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l29 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l30 sig_type=std_logic lab=G2P}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l31 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {0.002 uA/sq so that BP stays near 0.2 V at ff 105 C and M1P keeps its drain voltage at 0.2 V input; short for a small gate on BP} 1670 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MF
L=0.5
W=96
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
C {devices/lab_pin.sym} 1620 170 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l34 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l35 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {drain switch: while disabled it hides M2P's 1 pF of drain junction from OUT, which costs the NMOS follower 12 deg at ss -40 C} 1670 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MS
L=0.5
W=96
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
C {devices/lab_pin.sym} 1620 370 0 0 {name=l37 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l38 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {footer, so D2 floats near OUT while disabled} 1670 420 0 0 0.2 0.2 {}
T {COMPENSATION} 0 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=RZ
L=1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l41 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 0 930 0 0 {name=l42 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} -20 900 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {L of 1 um; more Rz costs phase margin at ss -40 C with M2P's gate on BP (48 deg into 20 pF at 1.5 um once GP lost its snubber), less peaks and slows settling at ff 105 C} 70 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CC1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 0 {name=l44 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 300 930 0 0 {name=l45 sig_type=std_logic lab=AP}
T {Cc, four plates to AP: BP follows AP while the pad slews, which stops the overshoot after a rising step} 370 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=CC2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 0 {name=l46 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 500 930 0 0 {name=l47 sig_type=std_logic lab=AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=CC3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 870 0 0 {name=l48 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 700 930 0 0 {name=l49 sig_type=std_logic lab=AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CC4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 0 {name=l50 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 900 930 0 0 {name=l51 sig_type=std_logic lab=AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=CC5 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l52 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {six plates to VSS} 1370 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CC6 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l54 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 900 0 0 {name=CC7 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l56 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 900 0 0 {name=CC8 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 870 0 0 {name=l58 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=CC9 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l60 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 900 0 0 {name=CC10 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 870 0 0 {name=l62 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 2300 930 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {INPUT SWITCH} 0 1080 0 0 0.3 0.3 {}
T {GP has no snubber: without one the twin shows no peaking into 2 or 20 pF at any corner, while a snubber to VSS draws charge on every channel change and one to AP slowed rising steps} 0 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MTN
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 20 1170 0 0 {name=l64 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l65 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l66 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {lvt nfet alone, 0.8 V of gate drive at 0.8 V, ss -40 C} 70 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MPK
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l68 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l69 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l70 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {parks M1P's gate at NBIAS, mid-range, while disabled, so PAD cannot reach BUS and little charge is drawn at enable} 870 1220 0 0 0.2 0.2 {}
T {PARK AND ENABLE} 0 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNB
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
C {devices/lab_pin.sym} 20 1470 0 0 {name=l77 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l78 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l79 sig_type=std_logic lab=BR}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {holds BP at BR, its level at M2P's density, while disabled; parked at VSS, M2P woke off and the pad overshot by 230 to 285 mV} 70 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPA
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
C {devices/lab_pin.sym} 420 1530 0 0 {name=l81 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l82 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l83 sig_type=std_logic lab=APR}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {parks AP at its replica while disabled; floating, it rose to VDD in Hi-Z at ff 105 C and pulled BUS to -0.5 V at enable} 470 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MIP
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
C {devices/lab_pin.sym} 820 1530 0 0 {name=l85 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 780 1500 0 1 {name=l86 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MIN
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
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l89 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1180 1500 0 1 {name=l90 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {enable inverter} 1270 1520 0 0 0.2 0.2 {}
T {SENSE SWITCH} 0 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MSN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l93 sig_type=std_logic lab=PAD}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l94 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l95 sig_type=std_logic lab=G11P}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {M11P's gate reaches PAD only in mode 3; 270 ohm at 0.8 V, ss -40 C, against 14 pF of gate} 70 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MSP
L=0.35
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
C {devices/lab_pin.sym} 420 1830 0 0 {name=l97 sig_type=std_logic lab=PAD}
C {devices/lab_pin.sym} 380 1800 0 1 {name=l98 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l99 sig_type=std_logic lab=G11P}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {standard Vt at L 0.35: an lvt or 0.15 um p-side leaked 0.3 to 3 uA at ff 105 C} 470 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MPG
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l101 sig_type=std_logic lab=G11P}
C {devices/lab_pin.sym} 780 1800 0 1 {name=l102 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l103 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {parks M11P's gate at NBIAS, mid-range, while the switch is open} 870 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MD
L=0.15
W=48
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
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l105 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 1180 1800 0 1 {name=l106 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l107 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {M11P drain switch: with its gate parked, M11P stays on while disabled and would feed OUT from AP's park in mode 1} 1270 1820 0 0 0.2 0.2 {}
