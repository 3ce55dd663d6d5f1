Nouba noise: input-referred noise on the sense channel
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

* POLY RESISTOR CHECK
* Some kit resistor models are silent in .noise, so the poly type of Rz is compared with an ideal
* resistor: each gets 1 uA for its value and an ac source for its noise, and their 4kTR ratio must be 1.
vpoly poly_in 0 dc 0 ac 1
xpoly poly_in poly 0 sky130_fd_pr__res_high_po_0p35 l=4.5
ipoly 0 poly 1u
vreference reference_in 0 dc 0 ac 1
rreference reference_in reference 5k
ireference 0 reference 1u

* The 10 kOhm source resistor of the sense channel is part of the figure (12.9 uVrms over the band).
.control
op
let poly_ohm = v(poly)/1u
let reference_ohm = v(reference)/1u
noise v(poly) vpoly lin 2 1k 2k
noise v(reference) vreference lin 2 1k 2k
let poly_power = noise1.onoise_spectrum[0]*noise1.onoise_spectrum[0]/op1.poly_ohm
let reference_power = noise3.onoise_spectrum[0]*noise3.onoise_spectrum[0]/op1.reference_ohm
let poly_noise_ratio = poly_power/reference_power
echo "poly_noise_ratio = $&poly_noise_ratio"
if poly_noise_ratio < 0.5
  echo "error: the poly resistor model makes no thermal noise"
  quit 1
end

noise v(pad) vsense dec 20 10 1meg
let noise_uvrms = 1e6*inoise_total
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
