Nouba pad_cap: capacitance into PAD in Hi-Z, and the load that each disabled follower puts on PAD
.include ../spice/nouba.spice
.include fixture.inc

* WHOLE CIRCUIT IN HI-Z
* The tester's 20 pF and 1 MOhm from the fixture hang on the source side of the ammeter, so the ammeter
* reads the IP's PAD pin alone. The inputs sit at the middle of the input range.
xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pin
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines sel=0 mode=0
vin0 in0_source 0 0.7
vin1 in1_source 0 0.7
vin2 in2_source 0 0.7
vsense sense_source 0 0.7
vin3 in3_source 0 0.7
vin4 in4_source 0 0.7
vin5 in5_source 0 0.7
vin6 in6_source 0 0.7
vpad pad 0 dc 0 ac 1
vammeter pad pin 0

* KNOWN CAPACITOR
* Read through its own ammeter from the same source, as a check of the capacitance measurement
vknownmeter pad known 0
cknown known 0 10p

* DISABLED FOLLOWERS
* Each follower sits alone and disabled at the levels that the other one observes: BUS at the pad's level and
* OUT on PAD through the closed output switch, both read by one ammeter. They have a bias pin of their own.
xtwin vdd 0 ibias_alone bus_twin out_twin pad_twin en_twin bp_twin bp_twin ap_twin core_low
xfollower vdd 0 ibias_alone bus_follower out_follower pad_follower en_follower b_follower b_follower
+ a_follower core
cwell ap_twin 0 1p
ren_twin en_twin 0 2k
ren_follower en_follower 0 2k
rswitch_twin out_twin pad_twin 300
rswitch_follower out_follower pad_follower 300
vbus_twin bus_twin 0 dc 1.0
vbus_follower bus_follower 0 dc 0.5
vtwin twin_drive 0 dc 1.0 ac 1
vtwinmeter twin_drive pad_twin 0
vfollower follower_drive 0 dc 0.5 ac 1
vfollowermeter follower_drive pad_follower 0

ibias_alone 0 ibias_alone {ibias}
rbias_alone ibias_alone 0 5meg
cbias_alone ibias_alone 0 1p

.option num_threads=1
.csparam supply = {vdd}
.save i(vammeter) i(vknownmeter) i(vtwinmeter) i(vfollowermeter)

* Every level is one operating point and an AC run at 10 Hz and 20 Hz, appended to its file with the level
* as a column. The capacitance is read at 10 Hz and must agree at 20 Hz. Higher frequencies read low, because
* a resistance hides what lies behind it: with the pad at VDD the Hi-Z pad gives 1.09 pF at 10 Hz, 0.34 pF at
* 1 kHz and 0.27 pF at 10 kHz (this testbench swept from 10 Hz to 100 kHz, tt, extracted core).
.control
shell rm -f hiz.txt twin.txt follower.txt
set appendwrite
set wr_singlescale
foreach level 0 0.2 0.4 0.5 0.6 0.8 1.0 1.2 1.4 1.6 1.8
  if $level < $&supply
    alter vpad dc = $level
    ac oct 1 10 20
    let level_column = 0*real(frequency) + $level
    wrdata hiz.txt level_column i(vammeter) i(vknownmeter)
  end
end
alter vpad dc = $&supply
ac oct 1 10 20
let level_column = 0*real(frequency) + $&supply
wrdata hiz.txt level_column i(vammeter) i(vknownmeter)
foreach level 0.8 0.9 1.0 1.1 1.2
  alter vbus_twin dc = $level
  alter vtwin dc = $level
  ac oct 1 10 20
  let level_column = 0*real(frequency) + $level
  wrdata twin.txt level_column i(vtwinmeter)
end
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alter vbus_follower dc = $level
  alter vfollower dc = $level
  ac oct 1 10 20
  let level_column = 0*real(frequency) + $level
  wrdata follower.txt level_column i(vfollowermeter)
end
.endc
.end
