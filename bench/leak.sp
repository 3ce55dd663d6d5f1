Nouba leak: pad current in Hi-Z over the pad range
.include ../spice/nouba.spice
.include fixture.inc

* The tester's pad is swept by a source, and the IP's PAD pin is reached only through the ammeter.
xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pin
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines sel=0 mode=0
vin0 in0_source 0 0.8
vin1 in1_source 0 1.0
vin2 in2_source 0 1.2
vsense sense_source 0 1.0
vin3 in3_source 0 0.2
vin4 in4_source 0 0.4
vin5 in5_source 0 0.6
vin6 in6_source 0 0.8
vpad pad 0 0
vammeter pad pin 0

.option num_threads=1
.csparam supply = {vdd}
.save i(vammeter)

.control
dc vpad 0 $&supply 0.02
let leakage = abs(i(vammeter))
let pad_leak_na = 1e9*vecmax(leakage)
echo "pad_leak_na = $&pad_leak_na"
.endc
.end
