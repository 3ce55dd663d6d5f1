.include ../build/mux.spice
.include ../build/padsw.spice
.include core.spice

* OPEN TOP
* B and G2 are brought out so that the loop testbench can open the follower's loop at M2's gate.
.subckt nouba_open VDD VSS IBIAS IN0 IN1 IN2 SENSE PAD SEL0 SEL1 SEL2 SEL3 OBSERVE FORCE PULLDOWN B G2
xmux VDD VSS IN0 IN1 IN2 SENSE bus SEL0 SEL1 SEL2 SEL3 PULLDOWN mux
xcore VDD VSS IBIAS bus out PAD OBSERVE B G2 a core
xpadsw VDD VSS out PAD bus OBSERVE FORCE padsw

* wire loads, removed once the blocks are drawn
* BUS runs about 150 um from the mux to the core and the force switch
cbus bus VSS 30f
* OUT is a short strap from the core to the output switch
cout out VSS 10f
* PAD routing from the switches to the bond pad, about 300 um of wide metal
cpad PAD VSS 60f

.ends nouba_open

* CLOSED TOP
.subckt nouba VDD VSS IBIAS IN0 IN1 IN2 SENSE PAD SEL0 SEL1 SEL2 SEL3 OBSERVE FORCE PULLDOWN
xtop VDD VSS IBIAS IN0 IN1 IN2 SENSE PAD SEL0 SEL1 SEL2 SEL3 OBSERVE FORCE PULLDOWN b b nouba_open
.ends nouba
