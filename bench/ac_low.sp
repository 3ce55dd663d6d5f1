Nouba ac_low: response from IN3 to the pad through the twin
.include ../spice/nouba.spice
.include fixture.inc

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines sel=4 mode=3
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 1.0
vin3 in3_source 0 dc 0.5 ac 1
vin4 in4_source 0 0.5
vin5 in5_source 0 0.5
vin6 in6_source 0 0.5

.option num_threads=1
.save v(pad)

.control
ac dec 50 1k 1g
let magnitude = mag(v(pad))
wrdata ac.txt magnitude
.endc
.end
