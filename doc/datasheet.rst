Nouba test-access buffer
========================

Nouba brings one of seven internal DC nodes of a 1.8 V SKY130 optical-link transceiver (IN0 to IN6), or the
sense pad (SENSE), out to the test pad, where a tester reads it with 20 pF in parallel with 1 MOhm. The buffer
is a shifted super-gm source follower. Its output sits one matched Vgs above the input device's source, so the
input Vgs cancels without trim. An NMOS-input follower covers 0.8 to 1.2 V and its PMOS-input twin covers 0.2
to 0.8 V. The twin's range holds at the four corners of the configuration. At fs and 105 C the twin misses the
error row at 0.2 V, and its range and the correction's low point start above 0.2 V. An eight-input
transmission-gate mux selects the node, pad switches give Hi-Z and a direct force path from the pad to the
selected node, and a serial test-control register sets channel and mode with break-before-make switching.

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

===============  ========================================  ==================================================================
Mode             Switch lines                              Test pad
===============  ========================================  ==================================================================
Hi-Z (0)         PULLDOWN                                  open; BUS parked at the IBIAS pin's level, both followers disabled
observe (1)      OBSERVE, OUTPUT_SWITCH, one SEL line      driven by the NMOS follower, 0.8 to 1.2 V
force (2)        FORCE, one SEL line                       connected to the selected channel through the force switch
observe low (3)  OBSERVE_LOW, OUTPUT_SWITCH, one SEL line  driven by the twin, 0.2 to 0.8 V
===============  ========================================  ==================================================================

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
failures. The shortest gap it saw was 50.1 ns, and the worst of 180 pad readings in observe mode was -0.15 mV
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
5. Take the two points again at each supply and temperature at which the die is read.

bench/correction.sp reproduces the procedure on the transistors at every corner and reports the largest error
left at 0.9 V and 1.1 V (the residual row below).

Nodes below 0.8 V are read through the twin in mode 3 on their own channel, with SENSE replaced by that
channel driven by the tester, and with the twin's two points:

1. Drive the channel to 0.2 V, select it in mode 3 and read the pad (P1).
2. Drive it to 0.7 V and read the pad again (P2).
3. Take gain = (P2 - P1) / 0.5 V and offset = P1 - 0.2 V x gain.
4. Correct every later reading P of that die as (P - offset) / gain.
5. Take the two points again at each supply and temperature at which the die is read.

Both points lie inside the twin's range at the four corners of the configuration, because a line through a
point at the range's edge moves every corrected reading by most of that point's error. bench/correction_low.sp
reports the largest error left at 0.3 V and 0.6 V (the residual_low row).

The spread of that residual over many dies comes from the model (``make residual-record``, outside CI). The
model bench ran 30 fixed-seed mismatch samples (seeds 1 to 30)
at tt on the extracted core, schematic of core_low, mux, padsw, which gave an offset of
-5.5814 mV with a sigma of 1.2035 mV and a gain of
1.005343 with a sigma of 5.214e-05 (correlation
-0.902). 3000 model dies were drawn from that spread
(seed 1). Every reading of a die also carries the transistors' curvature at
tt and 32.2 uVrms of Gaussian noise, the noise bench's
figure there, both referred to the input. The residual after the two-point correction is in uV:

================  =====  =====  ======  ===============  =======
Input             Mean   Sigma  Median  99th percentile  Largest
================  =====  =====  ======  ===============  =======
0.9 V             389.7  41.4   389.6   486.8            547.0
1.1 V             239.6  41.3   239.6   334.8            388.5
worse of the two  389.7  41.4   389.6   486.8            547.0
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
tt           707              1400          68           1000      293
ss_cold      725              1349          10           836       112
ff_hot       668              1400          127          1000      332
ss_cold_low  725              1349          10           836       112
===========  ===============  ============  ===========  ========  =======

Results
-------

Each value is the worst of the row at that corner, over the loads or bias currents that the row names, from
the signoff run. The mux, the twin and the pad switches are schematics with estimated wire loads; the core is
the extraction of its drawn layout.

====================  ===============  =====  =======  ======  ===========  ================  ================================================
Row                   Limit            tt     ss_cold  ff_hot  ss_cold_low  Status            Netlist
====================  ===============  =====  =======  ======  ===========  ================  ================================================
error                 within +-4 mV    -1.17  1.18     1.94    1.18         met               extracted core, core_low schematic
offset_sigma          at most 2 mV     1.26                                 met               extracted core, core_low schematic
residual              at most 1 mV     0.39   0.56     0.31    0.56         met               extracted core, core_low schematic
settling              at most 1000 ns  781    829      756     613          met               extracted core, core_low schematic
peaking               at most 1 dB     0.56   0.36     0.88    0.79         met               extracted core, core_low schematic
stability             at least 45 deg  60.4   51.0     60.5    59.3         met               extracted core, core_low schematic
leakage               at most 200 nA                   127                  met               extracted core, core_low schematic
supply_current        at most 400 uA   245                                  met               extracted core, core_low schematic
function_typical      at most 10 mV    1.10                                 met               extracted core, core_low schematic
function              at most 10 mV    1.10   1.22     2.28    1.22         met               extracted core, core_low schematic
model                 at most 1.5 mV   0.21   0.31     0.17    0.31         met               model against extracted core, core_low schematic
logic_bench           at most 0        0                                    met               RTL, switches schematic, model
logic_reset           at most 0        0                                    met               RTL, switches schematic, model
setup_slack           at least 0 ns    20.0                                 met               routed register
hold_slack            at least 0 ns    0.13                                 met               routed register
route_violations      at most 0        0                                    met               routed register
noise                 at most 50 uV    32.2   27.5     36.8    27.3         met (stretch)     extracted core, core_low schematic
bandwidth             at least 10 MHz  7.94   6.99     7.20    7.99         missed (stretch)  extracted core, core_low schematic
error_ibias           within +-4 mV    -1.60  1.27     2.07    1.27         met               extracted core, core_low schematic
settling_ibias        at most 1000 ns  838    877      813     667          met               extracted core, core_low schematic
force_gap             at most 10 uA    1.33   1.25     1.75    1.25         met               extracted core, core_low schematic
model_dynamics        at least 1       1      1        1       1            met               model against extracted core, core_low schematic
error_low             within +-4 mV    1.29   1.75     -2.33   1.75         met               extracted core, core_low schematic
error_low_ibias       within +-4 mV    1.33   2.41     -2.72   2.41         met               extracted core, core_low schematic
offset_sigma_low      at most 2 mV     1.10                                 met               extracted core, core_low schematic
residual_low          at most 1 mV     0.50   0.59     0.76    0.59         met               extracted core, core_low schematic
settling_low          at most 1000 ns  732    760      720     718          met               extracted core, core_low schematic
settling_low_ibias    at most 1000 ns  779    815      853     856          met               extracted core, core_low schematic
peaking_low           at most 1 dB     0      0        0.15    0.15         met               extracted core, core_low schematic
stability_low         at least 45 deg  55.9   52.9     57.9    53.1         met               extracted core, core_low schematic
supply_current_low    at most 400 uA   227                                  met               extracted core, core_low schematic
model_low             at most 1.5 mV   0.49   0.83     0.53    0.83         met               model against extracted core, core_low schematic
overlap               at least 50 mV   293    112      332     112          met               extracted core, core_low schematic
overlap_ibias         at least 50 mV   269    78.1     303     78.1         met               extracted core, core_low schematic
follower_coupling     at most 200 fF   0.29   0.31     0.70    0.31         met               extracted core, core_low schematic
twin_coupling         at most 200 fF   0.00   0.00     0.00    0.00         met               extracted core, core_low schematic
pad_cap_hiz           at most 2 pF     1.02   0.61     1.36    0.61         met               extracted core, core_low schematic
connect_charge        at most 0.5 pC   0.44   0.48     0.41    0.41         met               extracted core, core_low schematic
connect_charge_ibias  at most 0.5 pC   0.44   0.48     0.45    0.41         met               extracted core, core_low schematic
====================  ===============  =====  =======  ======  ===========  ================  ================================================

The corners are tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, passives high), ff_hot (fast, 1.98 V,
105 C, passives low), ss_cold_low (slow, 1.62 V, -40 C, passives low).

Frequency response
------------------

The ac testbench drives SENSE in mode 1 from a 50 Ohm source, as a tester drives the sense pad or a regulator
output drives its node, and from 10 kOhm, each at 0.8, 1.0 and 1.2 V, into 2 pF and into 20 pF with 1 MOhm.
The loop testbench opens the follower's loop at M2's gate, where the path through M11's gates stays closed,
and at the input of M11's sense switch, which cuts every path through M11's gates, each at the same three
levels. The peaking and stability rows hold the worst of all these cases, and the bandwidth row the lowest.
Each cell below is the worst over the three levels, from the signoff run (extracted core, core_low schematic).

===========  =====  ====================  =====================  =======================  ========================  =========================  ===============================
Corner       Load   Peaking, 50 Ohm (dB)  Peaking, 10 kOhm (dB)  Bandwidth, 50 Ohm (MHz)  Bandwidth, 10 kOhm (MHz)  Margin at M2's gate (deg)  Margin at the sense input (deg)
===========  =====  ====================  =====================  =======================  ========================  =========================  ===============================
tt           2 pF   0.01                  0.01                   27.8                     10.1                      75.7                       60.4
tt           20 pF  0.56                  0.51                   12.0                     7.94                      74.4                       61.2
ss_cold      2 pF   0.00                  0                      13.2                     6.40                      67.5                       51.0
ss_cold      20 pF  0.36                  0.20                   11.1                     6.99                      75.1                       64.0
ff_hot       2 pF   0.31                  0.04                   26.6                     12.2                      81.8                       63.7
ff_hot       20 pF  0.78                  0.88                   9.72                     7.20                      76.3                       60.5
ss_cold_low  2 pF   0.02                  0.01                   19.9                     8.34                      77.5                       59.3
ss_cold_low  20 pF  0.79                  0.64                   11.6                     7.99                      72.2                       59.6
===========  =====  ====================  =====================  =======================  ========================  =========================  ===============================

The twin's rows peaking_low and stability_low come from the ac_low and loop_low testbenches with the input at
0.5 V. At 0.8 V, slow and cold, the twin peaks by more than 1 dB into 20 pF and its phase margin falls below
45 deg.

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
follower  tt           -5.21        1.00533  18.4        4.51      0.34  0.21
follower  ss_cold      -4.53        1.00501  11.6        5.84      0.31  0.31
follower  ff_hot       -3.53        1.00475  41.6        3.57      0.38  0.17
follower  ss_cold_low  -4.53        1.00501  11.6        6.18      0.39  0.31
twin      tt           1.24         0.99776  7.46        -         -     0.49
twin      ss_cold      -0.59        1.0019   5.76        -         -     0.83
twin      ff_hot       1.62         0.99442  18.6        -         -     0.53
twin      ss_cold_low  -0.59        1.0019   5.76        -         -     0.83
========  ===========  ===========  =======  ==========  ========  ====  =============

The twin's response from BUS to the pad is close to a single pole, which the second-order shape cannot follow,
so its f0 and Q are not fitted. The logic testbench gives the twin's model the shape at a Q of 0.01 with f0
set at the transistors' -3 dB point.

Pad capacitance
---------------

The pad_cap testbench reads the capacitance into the pad pin in Hi-Z with the tester's 20 pF and 1 MOhm
removed, from AC runs at 10 Hz, checked at 20 Hz, with the pad held at levels from 0 V to VDD in steps of at
most 0.2 V. It also reads the load that each disabled follower puts on PAD through the closed output switch,
at the levels that the other one observes: the twin over 0.8 to 1.2 V for mode 1 and the NMOS follower over
0.2 to 0.8 V for mode 3. The load columns give the largest value over those levels, and the pad_cap_hiz row
holds the largest in Hi-Z. Values are in pF, from the signoff run (extracted core, core_low schematic).

===========  ===========  ===========  ===========  =============  ============  ================
Corner       Hi-Z, 0.2 V  Hi-Z, 0.5 V  Hi-Z, 1.0 V  Hi-Z, largest  Twin, mode 1  Follower, mode 3
===========  ===========  ===========  ===========  =============  ============  ================
tt           0.58         0.55         0.47         1.02           0.11          0.48
ss_cold      0.59         0.57         0.49         0.61           0.12          0.46
ff_hot       0.57         0.53         0.44         1.36           0.10          0.48
ss_cold_low  0.59         0.57         0.49         0.61           0.12          0.46
===========  ===========  ===========  ===========  =============  ============  ================

Charge drawn at connection
--------------------------

When a channel connects, the mux and the observing follower's input draw charge from the observed node. The
top testbench integrates the current of each channel's 10 kOhm source over the connection (pC), first with
every channel observed in mode 1 at a level from 0.8 to 1.2 V, then in mode 3 at a level from 0.2 to 0.8 V.
IN0 connects from Hi-Z in both passes, and every other channel from the one before it.

Mode 1, NMOS follower:

===========  =====  ====  ====  =====  =====  ====  =====  ====
Corner       IN0    IN1   IN2   SENSE  IN3    IN4   IN5    IN6
===========  =====  ====  ====  =====  =====  ====  =====  ====
tt           -0.03  0.17  0.17  -0.22  -0.05  0.22  -0.31  0.40
ss_cold      -0.09  0.18  0.18  -0.24  -0.06  0.24  -0.33  0.43
ff_hot       0.03   0.15  0.15  -0.20  -0.05  0.20  -0.28  0.37
ss_cold_low  -0.06  0.15  0.16  -0.20  -0.05  0.20  -0.28  0.37
===========  =====  ====  ====  =====  =====  ====  =====  ====

Mode 3, twin:

===========  =====  ====  ====  =====  =====  ====  ====  =====
Corner       IN0    IN1   IN2   SENSE  IN3    IN4   IN5   IN6
===========  =====  ====  ====  =====  =====  ====  ====  =====
tt           -0.05  0.04  0.04  -0.07  -0.03  0.07  0.04  -0.12
ss_cold      -0.07  0.04  0.04  -0.07  -0.03  0.07  0.04  -0.12
ff_hot       0.01   0.04  0.04  -0.07  -0.04  0.08  0.04  -0.13
ss_cold_low  -0.07  0.04  0.04  -0.07  -0.03  0.07  0.04  -0.12
===========  =====  ====  ====  =====  =====  ====  ====  =====

The charge testbench drives the switch lines in the register's order without the register, through every kind
of connection. Each channel sits at its own level, so the level names the observed channel. The charge is the
current through that channel's 10 kOhm integrated over 1.7 us from the applying edge, less the steady current
at the end, and it is positive where the circuit takes charge from the node. Out of Hi-Z the pad starts either
at 0 V, where the tester's 1 MOhm leaves it, or at VDD, where a forced pad may be left. The connect_charge row
holds the largest magnitude in the table. Values are in pC, from the signoff run (extracted core, core_low
schematic).

===========================  ============  =====  =======  ======  ===========
Transition                   Level         tt     ss_cold  ff_hot  ss_cold_low
===========================  ============  =====  =======  ======  ===========
Hi-Z (pad at 0 V) to mode 1  0.8 V         -0.09  -0.15    -0.03   -0.11
Hi-Z (pad at 0 V) to mode 1  1.2 V         0.35   0.32     0.38    0.30
Hi-Z (pad at VDD) to mode 1  0.8 V         -0.07  -0.14    0.00    -0.09
Hi-Z (pad at VDD) to mode 1  1.2 V         0.37   0.34     0.40    0.31
Hi-Z (pad at 0 V) to mode 3  0.2 V         -0.15  -0.11    -0.17   -0.11
Hi-Z (pad at 0 V) to mode 3  0.8 V         -0.04  0.01     -0.07   0.00
Hi-Z (pad at VDD) to mode 3  0.2 V         -0.07  -0.09    -0.02   -0.09
Hi-Z (pad at VDD) to mode 3  0.8 V         0.04   0.03     0.06    0.03
mode 1 to mode 3             0.2 V         -0.03  -0.02    -0.03   -0.02
mode 1 to mode 3             0.5 V         0.00   -0.01    0.03    -0.01
mode 1 to mode 3             0.8 V         0.02   0.01     0.06    0.00
mode 3 to mode 1             0.8 V         -0.10  -0.16    -0.05   -0.12
mode 3 to mode 1             1.0 V         0.09   0.04     0.12    0.05
mode 3 to mode 1             1.2 V         0.27   0.25     0.30    0.22
force to mode 1              1.0 V         -0.01  0.02     -0.05   0.02
force to mode 3              0.5 V         0.05   0.03     0.09    0.03
channel change in mode 1     0.8 to 1.2 V  0.44   0.48     0.41    0.41
channel change in mode 1     1.2 to 0.8 V  -0.44  -0.48    -0.41   -0.41
channel change in mode 3     0.2 to 0.8 V  0.13   0.13     0.13    0.13
channel change in mode 3     0.8 to 0.2 V  -0.13  -0.13    -0.13   -0.13
===========================  ============  =====  =======  ======  ===========

The changes from mode 1 to mode 3 at 1.2 V and from mode 3 to mode 1 at 0.2 V are outside the row, because the
follower that wakes starts outside its own range:

================  =====  =====  =======  ======  ===========
Transition        Level  tt     ss_cold  ff_hot  ss_cold_low
================  =====  =====  =======  ======  ===========
mode 1 to mode 3  1.2 V  0.03   0.54     0.08    0.55
mode 3 to mode 1  0.2 V  -1.03  -1.17    -0.90   -1.02
================  =====  =====  =======  ======  ===========

Changes into mode 3
-------------------

The settle_low testbench changes into mode 3 at 0.2 V and at 0.8 V, both from Hi-Z and from mode 1. The
overshoot is the largest excursion of the pad past its final value in the direction of the change. The
excursion is the largest distance outside the span between the pad's starting and final values, so it also
counts a kick against the change. Values are in mV, from the signoff run (extracted core, core_low schematic).

===========  ======  ================  ================  ================  ================
Corner       From    Overshoot, 0.2 V  Excursion, 0.2 V  Overshoot, 0.8 V  Excursion, 0.8 V
===========  ======  ================  ================  ================  ================
tt           Hi-Z    164               164               9.62              9.62
tt           mode 1  4.95              115               6.55              159
ss_cold      Hi-Z    160               160               36.6              36.6
ss_cold      mode 1  3.97              107               5.31              107
ff_hot       Hi-Z    150               150               11.1              11.1
ff_hot       mode 1  13.7              58.1              234               234
ss_cold_low  Hi-Z    162               162               60.7              60.7
ss_cold_low  mode 1  17.0              136               17.2              107
===========  ======  ================  ================  ================  ================

Curves
------

DC error at the pad against the input at each corner (dc testbench):

.. image:: datasheet_dc_error.png

Frequency response from SENSE, driven from 50 Ohm at 1.0 V, to the pad into 2 pF and 20 pF (ac testbench):

.. image:: datasheet_response.png

Pad voltage after Hi-Z to observe, after a 400 mV step through 10 kOhm and after a channel change (settle
testbench):

.. image:: datasheet_settling.png

Layout
------

The core (follower and bias) is drawn in Magic and covers 55206 um2. The twin, the mux and the pad switches
are not drawn yet.

.. image:: core_layout.png

The routed register (stock OpenROAD flow, sky130hd):

.. image:: register_layout.png
