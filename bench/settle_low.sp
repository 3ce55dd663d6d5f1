Nouba settle_low: input steps, channel changes and mode changes through the twin
.include ../spice/nouba.spice
.include fixture.inc
.include register.inc
.include settle_low_stimulus.inc

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 1.0
vin4 in4_source 0 0.3
vin5 in5_source 0 0.5
vin6 in6_source 0 0.2

* TESTER DRIVER
* The tester holds the pad at 0 V in Hi-Z before the changes into mode 3 at 0.2 V and at 0.8 V.
vforce force_supply 0 0
sdrive force_supply pad force_enable 0 drive
.model drive sw vt={vdd/2} vh=0.1 ron=50 roff=1e10

.option num_threads=1
.save v(pad)

.control
tran 1n 30.2u 0 1n
wrdata settle.txt v(pad)
.endc
.end
