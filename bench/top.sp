Nouba top: whole circuit from power-up through every mode
.include ../spice/nouba.spice
.include fixture.inc
.include register.inc
.include top_stimulus.inc

* The supply ramps from 0 V over 1 us while RST_N is held low.
.param ramp=1u

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pin
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba
vpadpin pad pin 0

* CHANNEL SOURCES
* Every source ramps with the supply, as the transceiver's nodes and the tester's sense source do.
* The sources of IN0 and IN1 are released during force, so the forced node follows the pad alone.
vin0 in0_supply 0 pwl(0 0 {ramp} 0.85)
vin1 in1_supply 0 pwl(0 0 {ramp} 1.0)
vin2 in2_source 0 pwl(0 0 {ramp} 1.15)
vsense sense_source 0 pwl(0 0 {ramp} 0.95)
srelease0 in0_supply in0_source 0 source_release release
srelease1 in1_supply in1_source 0 source_release release
.model release sw vt={-vdd/2} vh=0.1 ron=1 roff=1e10

* TESTER FORCE DRIVER
vforce force_supply 0 1.2
sdrive force_supply force_meter force_enable 0 drive
vdrivemeter force_meter pad 0
.model drive sw vt={vdd/2} vh=0.1 ron=50 roff=1e10

.option num_threads=1
.save v(pad) v(in0_source) v(in1_source) v(in2_source) v(sense_source) v(in0) v(in1) v(in2) v(sense) i(vdrivemeter) i(vpadpin)

.control
tran 1n 23.2u 0 2n
wrdata top.txt v(pad) v(in0_source) v(in1_source) v(in2_source) v(sense_source) v(in0) v(in1) v(in2) v(sense) i(vdrivemeter) i(vpadpin)
.endc
.end
