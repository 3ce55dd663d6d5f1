Nouba loop: follower loop gain opened at M2's gate and where M11's gates sense the pad
.include ../spice/nouba.spice
.include fixture.inc

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown b g2 bp bp kelvin
+ nouba_open
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines sel=3 mode=1
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 1.0
vin3 in3_source 0 0.5
vin4 in4_source 0 0.5
vin5 in5_source 0 0.5
vin6 in6_source 0 0.5

* MIDDLEBROOK INJECTION
* B drives M2's gate G2 through one probe, and PAD drives the input of M11's sense switch through the other,
* so the loop stays closed at DC. Opened at M2's gate, the path through M11's gates stays closed. Opened at
* the sense switch, every path through M11's gates is cut and the loop through M2's gate alone stays closed.
vprobe g2 b dc 0 ac 0
iprobe 0 g2 dc 0 ac 0
vprobe_kelvin kelvin pad dc 0 ac 0
iprobe_kelvin 0 kelvin dc 0 ac 0

.option num_threads=1
.save v(b) v(g2) v(pad) v(kelvin) i(vprobe) i(vprobe_kelvin)

* OPENINGS AND LEVELS
* Each opening runs at both ends and the middle of the input range, voltage injection first, then current
* injection. wrdata writes the real and imaginary loop gain of each case in this order.
.control
set cases = ( )
foreach level 0.8 1.0 1.2
  alter vsense dc = $level
  alter vprobe acmag = 1
  ac dec 40 1k 1g
  let voltage_gain = -v(b)/v(g2)
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 1g
  alter iprobe acmag = 0
  let current_gain = -i(vprobe)/(i(vprobe) - 1)
  let loop_gain = ({$voltage_plot}.voltage_gain*current_gain - 1)/({$voltage_plot}.voltage_gain + current_gain + 2)
  let loop_real = real(loop_gain)
  let loop_imag = imag(loop_gain)
  set cases = ( $cases {$curplot}.loop_real {$curplot}.loop_imag )
end
foreach level 0.8 1.0 1.2
  alter vsense dc = $level
  alter vprobe_kelvin acmag = 1
  ac dec 40 1k 1g
  let voltage_gain = -v(pad)/v(kelvin)
  set voltage_plot = $curplot
  alter vprobe_kelvin acmag = 0
  alter iprobe_kelvin acmag = 1
  ac dec 40 1k 1g
  alter iprobe_kelvin acmag = 0
  let current_gain = -i(vprobe_kelvin)/(i(vprobe_kelvin) - 1)
  let loop_gain = ({$voltage_plot}.voltage_gain*current_gain - 1)/({$voltage_plot}.voltage_gain + current_gain + 2)
  let loop_real = real(loop_gain)
  let loop_imag = imag(loop_gain)
  set cases = ( $cases {$curplot}.loop_real {$curplot}.loop_imag )
end
wrdata loop.txt $cases
.endc
.end
