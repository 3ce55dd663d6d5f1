Nouba range: error of each follower over a sweep wider than its range
.include ../spice/nouba.spice
.include fixture.inc

* IN3 (channel code 4) is observed in mode 1 and then in mode 3.
.param range_mode=1
xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines
+ sel=4 mode={range_mode}
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 1.0
vin3 in3_source 0 0.5
vin4 in4_source 0 0.5
vin5 in5_source 0 0.5
vin6 in6_source 0 0.5

.option num_threads=1
.save v(pad) v(in3_source)

.control
dc vin3 0.5 1.4 0.005
let error = v(pad) - v(in3_source)
wrdata range.txt error
alterparam range_mode=3
reset
dc vin3 0.0 1.0 0.005
let error = v(pad) - v(in3_source)
wrdata range_low.txt error
.endc
.end
