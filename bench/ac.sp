Nouba ac: response from the sense source to the pad
.include ../spice/nouba.spice
.include fixture.inc

xdut vdd 0 ibias in0 in1 in2 sense pad sel0 sel1 sel2 sel3 observe force pulldown nouba
xlines sel0 sel1 sel2 sel3 observe force pulldown lines sel=3 observe=1
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 dc 1.0 ac 1

.option num_threads=1
.save v(pad)

.control
ac dec 50 1k 1g
let magnitude = mag(v(pad))
wrdata ac.txt magnitude
.endc
.end
