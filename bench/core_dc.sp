Nouba core_dc: error of the follower and its bias alone over the sense range
.include ../spice/core.spice

* OUT is tied to PAD in place of the output switch, and B to G2 closes the loop at M2's gate.
xdut vdd 0 ibias bus pad pad en b b a core

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
csupply vdd 0 100n

* BIAS CURRENT
ibias 0 ibias 10u
rbias ibias 0 5meg
cbias ibias 0 1p

* INPUT
vbus bus_source 0 1.0
rbus bus_source bus 10k

* ENABLE
ven en_drive 0 {vdd}
ren en_drive en 2k

* TESTER LOAD
cpad pad 0 20p
rpad pad 0 1meg

.option num_threads=1
.save v(pad) v(bus_source)

.control
dc vbus 0.8 1.2 0.01
let error = v(pad) - v(bus_source)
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
echo "error_peak_mv = $&error_peak_mv"
.endc
.end
