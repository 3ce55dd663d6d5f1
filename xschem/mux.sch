v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MUX} -300 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=IN0}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=IN1}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=IN2}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=SENSE}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=IN3}
C {devices/iopin.sym} -300 -90 0 0 {name=p8 lab=IN4}
C {devices/iopin.sym} -300 -60 0 0 {name=p9 lab=IN5}
C {devices/iopin.sym} -300 -30 0 0 {name=p10 lab=IN6}
C {devices/iopin.sym} -300 0 0 0 {name=p11 lab=BUS}
C {devices/ipin.sym} -300 30 0 0 {name=p12 lab=SEL0}
C {devices/ipin.sym} -300 60 0 0 {name=p13 lab=SEL1}
C {devices/ipin.sym} -300 90 0 0 {name=p14 lab=SEL2}
C {devices/ipin.sym} -300 120 0 0 {name=p15 lab=SEL3}
C {devices/ipin.sym} -300 150 0 0 {name=p16 lab=SEL4}
C {devices/ipin.sym} -300 180 0 0 {name=p17 lab=SEL5}
C {devices/ipin.sym} -300 210 0 0 {name=p18 lab=SEL6}
C {devices/ipin.sym} -300 240 0 0 {name=p19 lab=SEL7}
C {devices/ipin.sym} -300 270 0 0 {name=p20 lab=PULLDOWN}
C {devices/iopin.sym} -300 300 0 0 {name=p21 lab=PARK}
T {CHANNELS, in the order of the register's channel codes} 100 -160 0 0 0.3 0.3 {}
C {mux_channel.sym} 200 0 0 0 {name=x0}
C {devices/lab_pin.sym} 120 -40 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l3 sig_type=std_logic lab=IN0}
C {devices/lab_pin.sym} 120 20 0 0 {name=l4 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 280 0 0 1 {name=l5 sig_type=std_logic lab=BUS}
C {mux_channel.sym} 500 0 0 0 {name=x1}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=IN1}
C {devices/lab_pin.sym} 420 20 0 0 {name=l9 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=BUS}
C {mux_channel.sym} 800 0 0 0 {name=x2}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l13 sig_type=std_logic lab=IN2}
C {devices/lab_pin.sym} 720 20 0 0 {name=l14 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 880 0 0 1 {name=l15 sig_type=std_logic lab=BUS}
C {mux_channel.sym} 1100 0 0 0 {name=x3}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l19 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l20 sig_type=std_logic lab=BUS}
C {mux_channel.sym} 1400 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1320 -40 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l23 sig_type=std_logic lab=IN3}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l24 sig_type=std_logic lab=SEL4}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l25 sig_type=std_logic lab=BUS}
C {mux_channel.sym} 1700 0 0 0 {name=x5}
C {devices/lab_pin.sym} 1620 -40 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l28 sig_type=std_logic lab=IN4}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l29 sig_type=std_logic lab=SEL5}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l30 sig_type=std_logic lab=BUS}
C {mux_channel.sym} 2000 0 0 0 {name=x6}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -20 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l33 sig_type=std_logic lab=IN5}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l34 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l35 sig_type=std_logic lab=BUS}
C {mux_channel.sym} 2300 0 0 0 {name=x7}
C {devices/lab_pin.sym} 2220 -40 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -20 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l38 sig_type=std_logic lab=IN6}
C {devices/lab_pin.sym} 2220 20 0 0 {name=l39 sig_type=std_logic lab=SEL7}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l40 sig_type=std_logic lab=BUS}
T {BUS PARK} 2560 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MNPD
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
N 2580 0 2540 0 {lab=PULLDOWN}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l41 sig_type=std_logic lab=PULLDOWN}
N 2620 -30 2620 -50 {lab=BUS}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l42 sig_type=std_logic lab=BUS}
N 2620 30 2620 50 {lab=PARK}
C {devices/lab_pin.sym} 2620 50 0 1 {name=l43 sig_type=std_logic lab=PARK}
N 2620 0 2650 0 {lab=VSS}
C {devices/lab_pin.sym} 2650 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {parks BUS in Hi-Z at PARK, the bias line mid-way through both ranges; L 1 keeps the leakage of a live BUS in pA and the kick on the bias line slow} 2690 -20 0 0 0.2 0.2 {}
