Nouba test-access buffer
========================

Nouba brings one of three internal DC nodes of a 1.8 V SKY130 optical-link transceiver (IN0 to IN2), or the
sense pad (SENSE), out to the test pad, where a tester reads it with 20 pF in parallel with 1 MOhm. The buffer
is a shifted super-gm source follower. Its output sits one matched Vgs above the input device's source, so the
input Vgs cancels without trim. A four-input transmission-gate mux selects the node, pad switches give Hi-Z
and a direct force path from the pad to the selected node, and a serial test-control register sets channel and
mode with break-before-make switching.

This datasheet is written by tcl/datasheet.tcl (``make datasheet``) from the last ``signoff run`` of
signoff/nouba.toml and signoff/core.toml and from the data that its testbenches wrote. Do not edit it by hand.

Ports
-----

=======================  =========  ==================  =====================================================
Port                     Direction  Range               Notes
=======================  =========  ==================  =====================================================
VDD, VSS                 supply     1.62 to 1.98 V      one domain for the analog blocks and the register
IBIAS                    input      10 uA into the pin  from the tester; the rows also hold at 8 and 12 uA
IN0, IN1, IN2            input      0.8 to 1.2 V        internal DC nodes
SENSE                    input      0.8 to 1.2 V        sense pad, driven by the tester
PAD                      inout      0 to VDD            test pad, 20 pF in parallel with 1 MOhm at the tester
TCK, TDI, UPDATE, RST_N  input      1.8 V logic         TCK up to 10 MHz; RST_N asynchronous, active low
TDO                      output     1.8 V logic         last bit of the shift register
=======================  =========  ==================  =====================================================

Modes
-----

===========  =====================  ==========================================================
Mode         Switch lines           Test pad
===========  =====================  ==========================================================
observe (1)  OBSERVE, one SEL line  driven by the buffer from the selected channel
force (2)    FORCE, one SEL line    connected to the selected channel through the force switch
Hi-Z (0, 3)  PULLDOWN               open; BUS held low, buffer disabled
===========  =====================  ==========================================================

Reset and channel codes 4 to 7 give Hi-Z in every mode.

Control register
----------------

The register shifts a 5-bit word on rising TCK while UPDATE is low, least significant bit first. A rising TCK
with UPDATE high applies it.

====  =======  ==============================================================
Bits  Field    Values
====  =======  ==============================================================
2:0   channel  0 to 2 select IN0 to IN2, 3 selects SENSE, 4 to 7 are reserved
4:3   mode     0 Hi-Z, 1 observe, 2 force, 3 Hi-Z
====  =======  ==============================================================

Every switch line that must open opens on the applying edge. The lines that must close follow on the next
falling TCK edge, half a TCK period later, so no channel or mode is ever connected together with another. A
line that keeps its state does not move, so a channel change in observe mode leaves the buffer and the output
switch on. TCK must be parked low after the last update, so that its falling edge completes the sequence.

TCK runs up to 10 MHz, where the gap is 50 ns. At lower rates the gap grows with the period, and the pad
settles that much later after the applying edge: with TCK at 1 MHz it settles 1.21 us after that edge at tt
and 1.25 us at ss_cold (settle_slow crossing run, extracted core), beyond the 1 us that the settling row
counts from the closing edge.

The register's own testbench (bench/logic/logic.tcl) runs the RTL in Icarus through d_cosim with the mux and
the pad switches as transistors and the Verilog-A model in place of the core, at tt. It applied 803 words from
preloaded states, with UPDATE held for one and two TCK cycles and TCK at 10 MHz and 1 MHz, and counted 0
failures. The shortest gap it saw was 50.1 ns, and the worst of 208 pad readings in observe mode was -0.79 mV
from the model's value. After reset from 81 unknown or toggling input patterns, 0 outputs were unknown or out
of Hi-Z (Icarus).

The register was taken through the stock OpenROAD flow on sky130hd with TCK at 10 MHz and a 5 % derate. It has
107 cells (1114 um2 of cell area) and 0 routing, DRC, antenna or electrical violations.

========================  ================  ===============
Liberty                   Setup slack (ns)  Hold slack (ns)
========================  ================  ===============
slow (ss, 1.60 V, -40 C)  20.4              0.90
fast (ff, 1.95 V, -40 C)  20.0              0.11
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

Results
-------

Each value is the worst of the row at that corner, over the loads or bias currents that the row names, from
the signoff run. The mux and the pad switches are schematics with estimated wire loads; the core is the
extraction of its drawn layout.

================  ===============  =====  =======  ======  ===========  ================  ==================================================
Row               Limit            tt     ss_cold  ff_hot  ss_cold_low  Status            Netlist
================  ===============  =====  =======  ======  ===========  ================  ==================================================
error             within +-4 mV    -1.21  1.18     1.93    1.18         met               extracted core, mux, padsw schematic
offset_sigma      at most 2 mV     1.42                                 met               extracted core, mux, padsw schematic
residual          at most 1 mV     0.40   0.58     0.32    0.58         met               extracted core, mux, padsw schematic
settling          at most 1000 ns  757    800      699     610          met               extracted core, mux, padsw schematic
peaking           at most 1 dB     0.50   0.22     0.81    0.70         met               extracted core, mux, padsw schematic
stability         at least 45 deg  69.1   53.2     74.3    63.4         met               extracted core, mux, padsw schematic
leakage           at most 200 nA                   38.4                 met               extracted core, mux, padsw schematic
supply_current    at most 400 uA   214                                  met               extracted core, mux, padsw schematic
function_typical  at most 10 mV    0.81                                 met               extracted core, mux, padsw schematic
function          at most 10 mV    0.81   1.16     1.81    1.16         met               extracted core, mux, padsw schematic
model             at most 1.5 mV   0.36   0.52     0.29    0.52         met               model against extracted core, mux, padsw schematic
logic_bench       at most 0        0                                    met               RTL, switches schematic, model
logic_reset       at most 0        0                                    met               RTL, switches schematic, model
setup_slack       at least 0 ns    20.0                                 met               routed register
hold_slack        at least 0 ns    0.11                                 met               routed register
route_violations  at most 0        0                                    met               routed register
noise             at most 50 uV    30.5   25.5     35.1    25.7         met (stretch)     extracted core, mux, padsw schematic
bandwidth         at least 10 MHz  10.6   11.4     9.28    11.6         missed (stretch)  extracted core, mux, padsw schematic
error_ibias       within +-4 mV    -1.65  1.27     2.06    1.27         met               extracted core, mux, padsw schematic
settling_ibias    at most 1000 ns  821    864      756     659          met               extracted core, mux, padsw schematic
force_gap         at most 10 uA    1.45   1.40     1.81    1.42         met               extracted core, mux, padsw schematic
model_dynamics    at least 1       1      1        1       1            met               model against extracted core, mux, padsw schematic
================  ===============  =====  =======  ======  ===========  ================  ==================================================

The corners are tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, passives high), ff_hot (fast, 1.98 V,
105 C, passives low), ss_cold_low (slow, 1.62 V, -40 C, passives low).

Behavioural model
-----------------

model/buffer.va describes the buffer in observe mode from BUS to the pad. The output is offset + gain x input
behind the output resistance, shaped by H(s) = (1 + s/(Q w0)) / (1 + s/(Q w0) + s^2/w0^2), and it is left open
when EN is low. The model bench fits it to the transistors at each corner (DC transfer from 0.8 to 1.2 V, a
load step at the pad and the response into 20 pF) and compares the fitted model with the DC transfer.

===========  ===========  =======  ==========  ========  ====  =============
Corner       Offset (mV)  Gain     Rout (Ohm)  f0 (MHz)  Q     DC error (mV)
===========  ===========  =======  ==========  ========  ====  =============
tt           -4.8         1.00497  19.1        4.15      0.26  0.36
ss_cold      -4.01        1.00462  22.2        6.77      0.22  0.52
ff_hot       -3.25        1.0045   41.6        3.43      0.33  0.29
ss_cold_low  -4.01        1.00462  22.2        5.87      0.3   0.52
===========  ===========  =======  ==========  ========  ====  =============

Charge drawn at connection
--------------------------

When a channel connects, the mux and the follower's input draw charge from the observed node. The top
testbench integrates the current of each channel's 10 kOhm source over the connection (pC). The last column is
IN2 connected again by an update after which TCK stays parked low.

===========  ====  ====  ====  =====  ===============
Corner       IN0   IN1   IN2   SENSE  IN2, TCK parked
===========  ====  ====  ====  =====  ===============
tt           1.45  0.15  0.15  -0.20  1.89
ss_cold      1.54  0.17  0.17  -0.22  1.94
ff_hot       1.38  0.14  0.14  -0.18  1.86
ss_cold_low  1.37  0.14  0.14  -0.18  1.72
===========  ====  ====  ====  =====  ===============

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

The core (follower and bias) is drawn in Magic and covers 44367 um2. The mux and the pad switches are not
drawn yet.

.. image:: core_layout.png

The routed register (stock OpenROAD flow, sky130hd):

.. image:: register_layout.png
