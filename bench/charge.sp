Nouba charge: charge drawn from the observed node at every connection, mode change and channel change
.include ../spice/nouba.spice
.include fixture.inc
.include charge_stimulus.inc

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba

* SWITCH LINES
* Each line is driven like one of the register's outputs, through 2 kOhm at the supply's level.
rsel0 sel0_drive sel0 2k
rsel1 sel1_drive sel1 2k
rsel2 sel2_drive sel2 2k
rsel3 sel3_drive sel3 2k
rsel4 sel4_drive sel4 2k
rsel5 sel5_drive sel5 2k
rsel6 sel6_drive sel6 2k
rsel7 sel7_drive sel7 2k
robserve observe_drive observe 2k
robserve_low observe_low_drive observe_low 2k
routput_switch output_switch_drive output_switch 2k
rforce force_drive force 2k
rpulldown pulldown_drive pulldown 2k

* TESTER FORCE DRIVER
sdrive force_supply pad force_enable 0 drive
.model drive sw vt={vdd/2} vh=0.1 ron=50 roff=1e10

* KNOWN CHARGE
* Its far plate is stepped by the stimulus, as a check of the charge measurement.
vknown known_source 0 1.0
rknown known_source known 10k
cknown known known_plate 1p

.option num_threads=1
.save v(pad) v(in0_source) v(in0) v(in1_source) v(in1) v(in2_source) v(in2) v(sense_source) v(sense)
+ v(in3_source) v(in3) v(known_source) v(known)

.control
set wr_singlescale
tran 1n 48.5u 0 2n
wrdata charge.txt v(pad) v(in0_source) v(in0) v(in1_source) v(in1) v(in2_source) v(in2) v(sense_source)
+ v(sense) v(in3_source) v(in3) v(known_source) v(known)
.endc
.end
