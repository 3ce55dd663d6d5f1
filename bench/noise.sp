Nouba noise: input-referred noise on the sense channel
.include ../spice/nouba.spice
.include fixture.inc

xdut vdd 0 ibias in0 in1 in2 sense pad sel0 sel1 sel2 sel3 observe force pulldown nouba
xlines sel0 sel1 sel2 sel3 observe force pulldown lines sel=3 observe=1
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 dc 1.0 ac 1

.option num_threads=1

* The 10 kOhm source resistor of the sense channel is part of the figure (12.9 uVrms over the band).
.control
noise v(pad) vsense dec 20 10 1meg
setplot noise2
let noise_uvrms = 1e6*inoise_total
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
