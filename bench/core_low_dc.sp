Nouba core_low_dc: error of the twin and its bias alone over the low range
.include ../spice/core_low.spice
.include ../build/bias.spice

* OUT is tied to PAD in place of the output switch, and BP to G2P closes the loop at M2P's gate.
xdut vdd 0 ibias bus pad pad en bp bp ap core_low

* IBIAS RECEIVER
* core_low mirrors the gate voltage of the NMOS bias's cascoded diode, so that bias takes the bench current here.
xreceiver vdd 0 ibias receiver_pbias receiver_br bias

* N-WELL OF M1P AND M11P
* The well is tied to AP and extracts as area capacitance to the substrate: about 7,400 um2 at 0.12 fF/um2,
* plus AP's wiring.
cwell ap 0 1p

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
csupply vdd 0 100n

* BIAS CURRENT
.param ibias=10u
ibias 0 ibias {ibias}
rbias ibias 0 5meg
cbias ibias 0 1p

* INPUT
vbus bus_source 0 0.5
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
dc vbus 0.2 0.8 0.01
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
