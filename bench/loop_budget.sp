Nouba loop_budget: follower loop gain with the drawn core's capacitance budget added
.include ../spice/nouba.spice
.include fixture.inc

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown b g2 bp bp pad nouba_open
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines sel=3 mode=1
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 1.0
vin3 in3_source 0 0.5
vin4 in4_source 0 0.5
vin5 in5_source 0 0.5
vin6 in6_source 0 0.5

* CAPACITANCE BUDGET
* Wiring, well and junction capacitance that the drawn core adds beyond the schematic, on the inner
* nodes by their flattened names. The operating point check below fails the run if a name is wrong,
* because a misspelt node would be a new node held at 0 V by the capacitor alone.
* A carries 150 fF of wiring and the p-well to deep n-well junction, 120 fF as Magic extracts it, which the
* schematic leaves to the drawn core.
.param budget_b=100f budget_a=270f budget_out=100f budget_bus=50f budget_coupling=200f
cbudget_b b 0 {budget_b}
cbudget_a xdut.a 0 {budget_a}
cbudget_out xdut.out 0 {budget_out}
cbudget_bus xdut.bus 0 {budget_bus}
* The disabled twin may couple up to this much from PAD back to BUS.
cbudget_coupling pad xdut.bus {budget_coupling}

* MIDDLEBROOK INJECTION
* B drives M2's gate G2 through the probe, so the loop stays closed at DC.
vprobe g2 b dc 0 ac 1
iprobe 0 g2 dc 0 ac 0

.option num_threads=1
.save v(b) v(g2) i(vprobe) v(xdut.a) v(xdut.out) v(xdut.bus)

.control
op
let node_a = v(xdut.a)
let node_out = v(xdut.out)
let node_bus = v(xdut.bus)
echo "node_a_v = $&node_a"
echo "node_out_v = $&node_out"
echo "node_bus_v = $&node_bus"
if node_a < 0.1 | node_out < 0.5 | node_bus < 0.5
  echo "error: a budget capacitor sits on a node outside the follower"
  quit 1
end

ac dec 40 1k 1g
let voltage_gain = -v(b)/v(g2)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let current_gain = -i(vprobe)/(i(vprobe) - 1)
let loop_gain = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)
wrdata loop.txt loop_real loop_imag
.endc
.end
