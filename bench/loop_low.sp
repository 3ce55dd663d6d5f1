Nouba loop_low: the twin's loop gain opened at M2P's gate
.include ../spice/nouba.spice
.include fixture.inc

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown b b bp g2p pad nouba_open
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines sel=4 mode=3
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 1.0
vin3 in3_source 0 0.5
vin4 in4_source 0 0.5
vin5 in5_source 0 0.5
vin6 in6_source 0 0.5

* MIDDLEBROOK INJECTION
* BP drives M2P's gate G2P through the probe, so the loop stays closed at DC.
vprobe g2p bp dc 0 ac 1
iprobe 0 g2p dc 0 ac 0

.option num_threads=1
.save v(bp) v(g2p) i(vprobe)

.control
ac dec 40 1k 1g
let voltage_gain = -v(bp)/v(g2p)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let current_gain = -i(vprobe)/(i(vprobe) - 1)
let loop_gain = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)
wrdata loop.txt loop_real loop_imag
.endc
.end
