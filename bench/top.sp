Nouba top: whole circuit from power-up through every mode of both followers
.include ../spice/nouba.spice
.include fixture.inc
.include register.inc

* The supply ramps from 0 V over 1 us while RST_N is held low.
.param ramp=1u
.include top_stimulus.inc

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pin
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba
vpadpin pad pin 0

* CHANNEL SOURCES
* The stimulus ramps every source with the supply, as the transceiver's nodes and the tester's sense
* source do, and moves it into the twin's range before the mode 3 pass.
srelease0 in0_supply in0_source 0 source_release release
srelease1 in1_supply in1_source 0 source_release release
.model release sw vt={-vdd/2} vh=0.1 ron=1 roff=1e10

* TESTER FORCE DRIVER
vforce force_supply 0 1.2
sdrive force_supply force_meter force_enable 0 drive
vdrivemeter force_meter pad 0
.model drive sw vt={vdd/2} vh=0.1 ron=50 roff=1e10

.option num_threads=1
.save v(pad) v(in0_source) v(in1_source) v(in2_source) v(sense_source) v(in3_source) v(in4_source)
+ v(in5_source) v(in6_source) v(in0) v(in1) v(in2) v(sense) v(in3) v(in4) v(in5) v(in6)
+ i(vdrivemeter) i(vpadpin)

.control
tran 1n 40.2u 0 2n
wrdata top.txt v(pad) v(in0_source) v(in1_source) v(in2_source) v(sense_source) v(in3_source)
+ v(in4_source) v(in5_source) v(in6_source) v(in0) v(in1) v(in2) v(sense) v(in3) v(in4) v(in5) v(in6)
+ i(vdrivemeter) i(vpadpin)
.endc
.end
