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

* p-well of M1 and M11 to the deep n-well, 911.7 um2 and 164.4 um as drawn
* The kit's diode divides its series resistance by the area, so it gets a token area and carries the
* bottom junction on the perimeter term (0.91 um per um2). At the real area the operating point at A goes wrong.
XD1 a VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=994.047
.ends nouba_open

* CLOSED TOP
.subckt nouba VDD VSS IBIAS IN0 IN1 IN2 SENSE PAD SEL0 SEL1 SEL2 SEL3 OBSERVE FORCE PULLDOWN
xtop VDD VSS IBIAS IN0 IN1 IN2 SENSE PAD SEL0 SEL1 SEL2 SEL3 OBSERVE FORCE PULLDOWN b b nouba_open
.ends nouba
