.include ../build/mux.spice
.include ../build/padsw.spice
.include core.spice
.include core_low.spice

* OPEN TOP
* B and G2 of the follower, BP and G2P of the twin, are brought out so that the loop testbenches can open
* either loop at its feedback device's gate. KELVIN is the follower's own PAD pin, the input of M11's sense
* switch, so that the follower's loop can also be opened where M11's gates sense the pad.
.subckt nouba_open VDD VSS IBIAS IN0 IN1 IN2 SENSE IN3 IN4 IN5 IN6 PAD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 OBSERVE OBSERVE_LOW OUTPUT_SWITCH FORCE PULLDOWN B G2 BP G2P KELVIN
xmux VDD VSS IN0 IN1 IN2 SENSE IN3 IN4 IN5 IN6 bus SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PULLDOWN IBIAS mux
xcore VDD VSS IBIAS bus out KELVIN OBSERVE B G2 a core
xcore_low VDD VSS IBIAS bus out PAD OBSERVE_LOW BP G2P ap core_low
xpadsw VDD VSS out PAD bus OUTPUT_SWITCH FORCE padsw

* wire loads, removed once the blocks are drawn
* BUS runs about 250 um from the eight TGs to both followers and the force switch
cbus bus VSS 50f
* OUT is a short strap from both followers to the output switch
cout out VSS 20f
* PAD routing from the switches to the bond pad, about 300 um of wide metal
cpad PAD VSS 60f
* n-well of the twin's input pair, about 7,400 um2 at 0.12 fF/um2 as Magic extracts it, and its wiring
cwell ap VSS 1p

.ends nouba_open

* CLOSED TOP
.subckt nouba VDD VSS IBIAS IN0 IN1 IN2 SENSE IN3 IN4 IN5 IN6 PAD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 OBSERVE OBSERVE_LOW OUTPUT_SWITCH FORCE PULLDOWN
xtop VDD VSS IBIAS IN0 IN1 IN2 SENSE IN3 IN4 IN5 IN6 PAD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 OBSERVE OBSERVE_LOW OUTPUT_SWITCH FORCE PULLDOWN b b bp bp PAD nouba_open
.ends nouba
