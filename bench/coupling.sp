Nouba coupling: PAD to BUS through each disabled follower
.include ../spice/core.spice
.include ../spice/core_low.spice

* Each follower sits alone and disabled at the operating point that the other one sets while it observes:
* BUS and PAD at the same level, OUT on PAD through the closed output switch. The capacitance is the
* imaginary part of the BUS source's current for 1 V at PAD.
xfollower vdd 0 ibias bus_nmos out_nmos pad_nmos en_nmos b a_park a core
xtwin vdd 0 ibias bus_low out_low pad_low en_low bp bp ap core_low
rg2 a_park b 1

* n-well of the twin's input pair, as the top netlist carries it
cwell ap 0 1p

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
csupply vdd 0 100n

* BIAS CURRENT
ibias 0 ibias 10u
rbias ibias 0 5meg
cbias ibias 0 1p

* DISABLED
ren_nmos en_nmos 0 2k
ren_low en_low 0 2k

* LEVELS
* The follower's levels span the twin's range and the twin's levels the follower's.
vbus_nmos bus_nmos 0 dc 0.5
vpad_nmos pad_nmos 0 dc 0.5 ac 1
rswitch_nmos out_nmos pad_nmos 300
vbus_low bus_low 0 dc 1.0
vpad_low pad_low 0 dc 1.0 ac 1
rswitch_low out_low pad_low 300

.option num_threads=1
.save i(vbus_nmos) i(vbus_low)

* Three levels of each follower, run side by side
.control
alter vbus_nmos dc = 0.2
alter vpad_nmos dc = 0.2
alter vbus_low dc = 0.8
alter vpad_low dc = 0.8
ac lin 1 1meg 1meg
alter vbus_nmos dc = 0.5
alter vpad_nmos dc = 0.5
alter vbus_low dc = 1.0
alter vpad_low dc = 1.0
ac lin 1 1meg 1meg
alter vbus_nmos dc = 0.8
alter vpad_nmos dc = 0.8
alter vbus_low dc = 1.2
alter vpad_low dc = 1.2
ac lin 1 1meg 1meg
let follower = vector(3)
let twin = vector(3)
let follower[0] = abs(imag(ac1.vbus_nmos#branch))
let follower[1] = abs(imag(ac2.vbus_nmos#branch))
let follower[2] = abs(imag(ac3.vbus_nmos#branch))
let twin[0] = abs(imag(ac1.vbus_low#branch))
let twin[1] = abs(imag(ac2.vbus_low#branch))
let twin[2] = abs(imag(ac3.vbus_low#branch))
print follower twin
let follower_coupling_ff = 1e15*vecmax(follower)/(2*pi*1e6)
let twin_coupling_ff = 1e15*vecmax(twin)/(2*pi*1e6)
echo "follower_coupling_ff = $&follower_coupling_ff"
echo "twin_coupling_ff = $&twin_coupling_ff"
.endc
.end
