Nouba test-access buffer
========================

Nouba brings one of seven internal DC nodes of a 1.8 V SKY130 optical-link transceiver (IN0 to IN6), or the
sense pad (SENSE), out to the test pad, where a tester reads it with 20 pF in parallel with 1 MOhm. The buffer
is a shifted super-gm source follower. Its output sits one matched Vgs above the input device's source, so the
input Vgs cancels without trim. An NMOS-input follower covers 0.8 to 1.2 V and its PMOS-input twin covers 0.2
to 0.8 V. An eight-input transmission-gate mux selects the node, pad switches give Hi-Z and a direct force
path from the pad to the selected node, and a serial test-control register sets channel and mode with
break-before-make switching.

This datasheet is written by tcl/datasheet.tcl (``make datasheet``) from the last ``signoff run`` of
signoff/nouba.toml and signoff/core.toml and from the data that its testbenches wrote. Do not edit it by hand.

Ports
-----

=======================  =========  ==================  =================================================================
Port                     Direction  Range               Notes
=======================  =========  ==================  =================================================================
VDD, VSS                 supply     1.62 to 1.98 V      one domain for the analog blocks and the register
IBIAS                    input      10 uA into the pin  from the tester; the rows also hold at 8 and 12 uA
IN0 to IN6               input      0.2 to 1.2 V        internal DC nodes; 0.8 to 1.2 V in mode 1, 0.2 to 0.8 V in mode 3
SENSE                    input      0.2 to 1.2 V        sense pad, driven by the tester
PAD                      inout      0 to VDD            test pad, 20 pF in parallel with 1 MOhm at the tester
TCK, TDI, UPDATE, RST_N  input      1.8 V logic         TCK up to 10 MHz; RST_N asynchronous, active low
TDO                      output     1.8 V logic         last bit of the shift register
=======================  =========  ==================  =================================================================

Modes
-----

===============  ========================================  ==========================================================
Mode             Switch lines                              Test pad
===============  ========================================  ==========================================================
Hi-Z (0)         PULLDOWN                                  open; BUS held low, both followers disabled
observe (1)      OBSERVE, OUTPUT_SWITCH, one SEL line      driven by the NMOS follower, 0.8 to 1.2 V
force (2)        FORCE, one SEL line                       connected to the selected channel through the force switch
observe low (3)  OBSERVE_LOW, OUTPUT_SWITCH, one SEL line  driven by the twin, 0.2 to 0.8 V
===============  ========================================  ==========================================================

Reset gives Hi-Z. Mode 0 is the only Hi-Z code. In the first release mode 3 was Hi-Z as well, so a tester
program that parks the pad in mode 3 must park it in mode 0: in mode 3 the twin drives the pad, and a pad
swept by the tester would draw its current.

Control register
----------------

The register shifts a 5-bit word on rising TCK while UPDATE is low, least significant bit first. A rising TCK
with UPDATE high applies it.

====  =======  ===================================================================
Bits  Field    Values
====  =======  ===================================================================
2:0   channel  0 to 2 select IN0 to IN2, 3 selects SENSE, 4 to 7 select IN3 to IN6
4:3   mode     0 Hi-Z, 1 observe, 2 force, 3 observe with the twin
====  =======  ===================================================================

Every switch line that must open opens on the applying edge. The lines that must close follow on the next
falling TCK edge, half a TCK period later, so no channel or mode is ever connected together with another. A
line that keeps its state does not move, so a channel change in observe mode leaves the buffer and the output
switch on, and a change between modes 1 and 3 keeps the output switch closed while one follower hands over to
the other. TCK must be parked low after the last update, so that its falling edge completes the sequence.

TCK runs up to 10 MHz, where the gap is 50 ns. At lower rates the gap grows with the period, and the pad
settles that much later after the applying edge: with TCK at 1 MHz it settles 1.21 us after that edge at tt
and 1.25 us at ss_cold (settle_slow crossing run, extracted core), beyond the 1 us that the settling row
counts from the closing edge.

The register's own testbench (bench/logic/logic.tcl) runs the RTL in Icarus through d_cosim with the mux and
the pad switches as transistors and the Verilog-A model in place of the core, at tt. It applied 1340 words
from preloaded states, with UPDATE held for one and two TCK cycles and TCK at 10 MHz and 1 MHz, and counted 0
failures. The shortest gap it saw was 50.1 ns, and the worst of 180 pad readings in observe mode was -0.79 mV
from the model's value. After reset from 81 unknown or toggling input patterns, 0 outputs were unknown or out
of Hi-Z (Icarus).

The register was taken through the stock OpenROAD flow on sky130hd with TCK at 10 MHz and a 5 % derate. It has
153 cells (1456 um2 of cell area) and 0 routing, DRC, antenna or electrical violations.

========================  ================  ===============
Liberty                   Setup slack (ns)  Hold slack (ns)
========================  ================  ===============
slow (ss, 1.60 V, -40 C)  20.2              0.94
fast (ff, 1.95 V, -40 C)  20.0              0.13
========================  ================  ===============

Tester's two-point procedure
----------------------------

The tester trims nothing on the die. It corrects the readings of each die with two points:

1. Drive SENSE to 0.8 V, select it in observe mode and read the pad (P1).
2. Drive SENSE to 1.2 V and read the pad again (P2).
3. Take gain = (P2 - P1) / 0.4 V and offset = P1 - 0.8 V x gain.
4. Correct every later reading P of that die as (P - offset) / gain.

bench/correction.sp reproduces the procedure on the transistors at every corner and reports the largest error
left at 0.9 V and 1.1 V (the residual row below).

Nodes below 0.8 V are read through the twin in mode 3 on their own channel, with SENSE replaced by that
channel driven by the tester, and with the twin's two points:

1. Drive the channel to 0.2 V, select it in mode 3 and read the pad (P1).
2. Drive it to 0.7 V and read the pad again (P2).
3. Take gain = (P2 - P1) / 0.5 V and offset = P1 - 0.2 V x gain, and correct as above.

Both points lie inside the twin's range at every corner, because a line through a point at the range's edge
moves every corrected reading by most of that point's error. bench/correction_low.sp reports the largest error
left at 0.3 V and 0.6 V (the residual_low row).

The spread of that residual over many dies comes from the model (``make residual-record``, outside CI). The
model bench ran 30 fixed-seed mismatch samples (seeds 1 to 30)
at tt on the extracted core, schematic of mux, padsw, which gave an offset of
-4.3784 mV with a sigma of 1.4193 mV and a gain of
1.004955 with a sigma of 6.942e-05 (correlation
-0.949). 3000 model dies were drawn from that spread
(seed 1). Every reading of a die also carries the transistors' curvature at
tt and 30.5 uVrms of Gaussian noise, the noise bench's
figure there, both referred to the input. The residual after the two-point correction is in uV:

================  =====  =====  ======  ===============  =======
Input             Mean   Sigma  Median  99th percentile  Largest
================  =====  =====  ======  ===============  =======
0.9 V             401.1  39.2   401.0   493.0            550.0
1.1 V             246.4  39.1   246.4   336.5            387.3
worse of the two  401.1  39.1   401.0   493.0            550.0
================  =====  =====  ======  ===============  =======

Ranges
------

Each follower's error stays within the +-4 mV of the error row over a span that contains its range. The range
testbench sweeps one channel in mode 1 from 0.5 to 1.4 V and in mode 3 from 0.0 to 1.0 V, and gives the ends
of each span (mV) and their overlap, the twin's top less the follower's bottom. A span that reaches the end of
its sweep is shown at that end.

===========  ===============  ============  ===========  ========  =======
Corner       Follower bottom  Follower top  Twin bottom  Twin top  Overlap
===========  ===============  ============  ===========  ========  =======
tt           708              1400          68           1000      292
ss_cold      726              1348          10           832       106
ff_hot       668              1400          124          1000      332
ss_cold_low  726              1348          10           832       106
===========  ===============  ============  ===========  ========  =======

Results
-------

Each value is the worst of the row at that corner, over the loads or bias currents that the row names, from
the signoff run. The mux, the twin and the pad switches are schematics with estimated wire loads; the core is
the extraction of its drawn layout.

==================  ===============  =====  =======  ======  ===========  ================  ================================================
Row                 Limit            tt     ss_cold  ff_hot  ss_cold_low  Status            Netlist
==================  ===============  =====  =======  ======  ===========  ================  ================================================
error               within +-4 mV    -1.19  1.18     1.76    1.18         met               extracted core, core_low schematic
offset_sigma        at most 2 mV     1.30                                 met               extracted core, core_low schematic
residual            at most 1 mV     0.39   0.57     0.32    0.57         met               extracted core, core_low schematic
settling            at most 1000 ns  832    880      715     675          met               extracted core, core_low schematic
peaking             at most 1 dB     0.48   0.24     0.78    0.64         met               extracted core, core_low schematic
stability           at least 45 deg  74.6   64.5     76.9    69.0         met               extracted core, core_low schematic
leakage             at most 200 nA                   53.8                 met               extracted core, core_low schematic
supply_current      at most 400 uA   249                                  met               extracted core, core_low schematic
function_typical    at most 10 mV    1.11                                 met               extracted core, core_low schematic
function            at most 10 mV    1.11   1.32     2.24    1.32         met               extracted core, core_low schematic
model               at most 1.5 mV   0.21   0.31     0.18    0.31         met               model against extracted core, core_low schematic
logic_bench         at most 0        0                                    met               RTL, switches schematic, model
logic_reset         at most 0        0                                    met               RTL, switches schematic, model
setup_slack         at least 0 ns    20.0                                 met               routed register
hold_slack          at least 0 ns    0.13                                 met               routed register
route_violations    at most 0        0                                    met               routed register
noise               at most 50 uV    30.6   25.7     35.2    25.9         met (stretch)     extracted core, core_low schematic
bandwidth           at least 10 MHz  8.71   9.21     7.73    9.45         missed (stretch)  extracted core, core_low schematic
error_ibias         within +-4 mV    -1.62  1.27     1.85    1.27         met               extracted core, core_low schematic
settling_ibias      at most 1000 ns  909    959      768     739          met               extracted core, core_low schematic
force_gap           at most 10 uA    1.32   1.24     1.71    1.24         met               extracted core, core_low schematic
model_dynamics      at least 1       1      1        1       1            met               model against extracted core, core_low schematic
error_low           within +-4 mV    1.30   1.91     -2.28   1.91         met               extracted core, core_low schematic
error_low_ibias     within +-4 mV    1.33   2.61     -2.68   2.61         met               extracted core, core_low schematic
offset_sigma_low    at most 2 mV     1.30                                 met               extracted core, core_low schematic
residual_low        at most 1 mV     0.50   0.60     0.74    0.60         met               extracted core, core_low schematic
settling_low        at most 1000 ns  652    818      685     716          met               extracted core, core_low schematic
settling_low_ibias  at most 1000 ns  761    921      825     792          met               extracted core, core_low schematic
peaking_low         at most 1 dB     0      0        0       0            met               extracted core, core_low schematic
stability_low       at least 45 deg  58.3   54.1     61.4    57.0         met               extracted core, core_low schematic
supply_current_low  at most 400 uA   218                                  met               extracted core, core_low schematic
model_low           at most 1.5 mV   0.50   0.87     0.53    0.87         met               model against extracted core, core_low schematic
overlap             at least 50 mV   292    106      332     106          met               extracted core, core_low schematic
overlap_ibias       at least 50 mV   267    73.4     302     73.4         met               extracted core, core_low schematic
follower_coupling   at most 200 fF   0.47   0.45     0.51    0.45         met               extracted core, core_low schematic
twin_coupling       at most 200 fF   0.00   0.00     0.00    0.00         met               extracted core, core_low schematic
==================  ===============  =====  =======  ======  ===========  ================  ================================================

The corners are tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, passives high), ff_hot (fast, 1.98 V,
105 C, passives low), ss_cold_low (slow, 1.62 V, -40 C, passives low).

Behavioural model
-----------------

model/buffer.va describes the buffer in observe mode from BUS to the pad. The output is offset + gain x input
behind the output resistance, shaped by H(s) = (1 + s/(Q w0)) / (1 + s/(Q w0) + s^2/w0^2), and it is left open
when EN is low. The model benches fit it to each follower's transistors at each corner (DC transfer over the
follower's range, 0.8 to 1.2 V or 0.2 to 0.8 V, a load step at the pad and the response into 20 pF) and
compare the fitted model with the DC transfer.

========  ===========  ===========  =======  ==========  ========  ====  =============
Follower  Corner       Offset (mV)  Gain     Rout (Ohm)  f0 (MHz)  Q     DC error (mV)
========  ===========  ===========  =======  ==========  ========  ====  =============
follower  tt           -5.24        1.00534  19.1        3.42      0.26  0.21
follower  ss_cold      -4.55        1.00504  22.2        5.63      0.23  0.31
follower  ff_hot       -3.23        1.00435  40.2        2.9       0.33  0.18
follower  ss_cold_low  -4.55        1.00504  22.2        5.1       0.31  0.31
twin      tt           1.24         0.99781  7.52        -         -     0.5
twin      ss_cold      -0.69        1.00217  5.82        -         -     0.87
twin      ff_hot       1.61         0.99452  18.6        -         -     0.53
twin      ss_cold_low  -0.69        1.00217  5.82        -         -     0.87
========  ===========  ===========  =======  ==========  ========  ====  =============

The twin's response from BUS to the pad is close to a single pole, which the second-order shape cannot follow,
so its f0 and Q are not fitted. The logic testbench gives the twin's model the shape at a Q of 0.01 with f0
set at the transistors' -3 dB point.

Charge drawn at connection
--------------------------

When a channel connects, the mux and the observing follower's input draw charge from the observed node. The
top testbench integrates the current of each channel's 10 kOhm source over the connection (pC), first with
every channel observed in mode 1 at a level from 0.8 to 1.2 V, then in mode 3 at a level from 0.2 to 0.8 V.
IN0 connects from Hi-Z in both passes, and every other channel from the one before it.

Mode 1, NMOS follower:

===========  ====  ====  ====  =====  =====  ====  =====  ====
Corner       IN0   IN1   IN2   SENSE  IN3    IN4   IN5    IN6
===========  ====  ====  ====  =====  =====  ====  =====  ====
tt           1.64  0.18  0.18  -0.23  -0.06  0.24  -0.33  0.42
ss_cold      1.75  0.19  0.19  -0.26  -0.06  0.26  -0.35  0.46
ff_hot       1.55  0.16  0.16  -0.21  -0.05  0.22  -0.30  0.39
ss_cold_low  1.58  0.16  0.16  -0.22  -0.05  0.22  -0.30  0.39
===========  ====  ====  ====  =====  =====  ====  =====  ====

Mode 3, twin:

===========  =====  ====  ====  =====  =====  ====  ====  =====
Corner       IN0    IN1   IN2   SENSE  IN3    IN4   IN5   IN6
===========  =====  ====  ====  =====  =====  ====  ====  =====
tt           -0.54  0.45  0.45  -0.68  -0.34  0.79  0.41  -1.28
ss_cold      -0.74  0.50  0.50  -0.76  -0.38  0.88  0.45  -1.42
ff_hot       -0.33  0.41  0.41  -0.61  -0.31  0.71  0.37  -1.15
ss_cold_low  -0.58  0.41  0.41  -0.61  -0.31  0.71  0.36  -1.14
===========  =====  ====  ====  =====  =====  ====  ====  =====

Curves
------

DC error at the pad against the input at each corner (dc testbench):

.. image:: datasheet_dc_error.png

Frequency response from the input to the pad into 2 pF and 20 pF (ac testbench):

.. image:: datasheet_response.png

Pad voltage after Hi-Z to observe, after a 400 mV step through 10 kOhm and after a channel change (settle
testbench):

.. image:: datasheet_settling.png

Layout
------

The core (follower and bias) is drawn in Magic and covers 45025 um2. The twin, the mux and the pad switches
are not drawn yet.

.. image:: core_layout.png

The routed register (stock OpenROAD flow, sky130hd):

.. image:: register_layout.png
