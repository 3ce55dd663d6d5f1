Nouba dc: error at the pad over the sense range
.include ../spice/nouba.spice
.include fixture.inc

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines sel=3 mode=1
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 1.0
vin3 in3_source 0 0.5
vin4 in4_source 0 0.5
vin5 in5_source 0 0.5
vin6 in6_source 0 0.5

.option num_threads=1
.save v(pad) v(sense_source)

.control
dc vsense 0.8 1.2 0.01
let error = v(pad) - v(sense_source)
let magnitude = abs(error)
let peak = vecmax(magnitude)
let index = 0
let found = -1
while index < length(error)
  if magnitude[index] = peak
    let found = index
  end
  let index = index + 1
end
if found < 0
  echo "error: no peak found in the sweep"
  quit 1
end
let error_peak_mv = 1000*error[found]
wrdata dc.txt error
echo "error_peak_mv = $&error_peak_mv"
.endc
.end
