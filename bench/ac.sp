Nouba ac: response from the sense source to the pad
.include ../spice/nouba.spice
.include fixture.inc

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines sel=3 mode=1
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 dc 1.0 ac 1
vin3 in3_source 0 0.5
vin4 in4_source 0 0.5
vin5 in5_source 0 0.5
vin6 in6_source 0 0.5

.option num_threads=1
.save v(pad)

* SOURCES AND LEVELS
* The tester drives SENSE from a low impedance, and an internal node can sit behind 10 kOhm, whose pole with
* the follower's input shunt hides the follower's own peaking. Each source runs at both ends and the middle
* of the range. wrdata writes frequency and magnitude for each case in this order.
.control
set cases = ( )
foreach resistance 50 10k
  alter rsense = $resistance
  foreach level 0.8 1.0 1.2
    alter vsense dc = $level
    ac dec 50 1k 1g
    let magnitude = mag(v(pad))
    set cases = ( $cases {$curplot}.magnitude )
  end
end
wrdata ac.txt $cases
.endc
.end
