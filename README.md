# Nouba

Nouba is an analog test-access buffer for a 1.8 V SKY130 optical-link transceiver. It brings one of seven
internal DC nodes (IN0 to IN6) or the sense pad (SENSE) out to the test pad, where the tester reads it with
20 pF in parallel with 1 MOhm. The buffer is a shifted super-gm source follower, so its output sits one matched
Vgs above the input device's source and the input Vgs cancels without trim. An NMOS-input follower covers 0.8 to
1.2 V, and its PMOS-input twin covers 0.2 to 0.8 V. The twin's range holds at the four corners of the
configuration. At fs and 105 C the twin misses the error row at 0.2 V, and its range and the correction's low
point start above 0.2 V. An eight-input transmission-gate mux selects the node, pad switches give Hi-Z and a
direct force path from the pad to the selected node, and a serial test-control register sets channel and mode
with break-before-make switching.

```
 IN0 IN1 IN2 SENSE IN3 IN4 IN5 IN6
  |   |   |   |     |   |   |   |
 +---------------------------------+  BUS  +--------------------------+  OUT  +-----------------+
 | mux: 8 lvt TGs and a pull-down  |--+--->| core: NMOS follower      |---+-->| padsw: output   |--+-- PAD
 +---------------------------------+  |    | (0.8 to 1.2 V)           |   |   | and force       |  |  (20 pF || 1 MOhm)
        ^                             +--->| core_low: PMOS twin      |---+   | switches        |  |
        |                             |    | (0.2 to 0.8 V)           |       +-----------------+  |
        |                             |    +--------------------------+  M11 and M11P gates at PAD |
        |                             |              ^ IBIAS (10 uA)                               |
        |                             +---------------------------------------- force path --------+
 +-------------------------------------------------------------------+
 | ctrl: 5-bit shift register, decode, gap on the falling TCK edge;  |<-- TCK TDI UPDATE RST_N
 | SEL[7:0] OBSERVE OBSERVE_LOW OUTPUT_SWITCH FORCE PULLDOWN         |--> TDO
 +-------------------------------------------------------------------+
```

Each follower takes BUS through a switch of its own, which is open while that follower is disabled, and its
level shifter (M11, M11P) senses PAD through a second switch of its own. A disabled follower therefore couples
less than 1 fF from PAD back to BUS and hangs at most 0.48 pF on the pad. While a follower is disabled its input
gate is parked inside its range from the bias chain (M1's at VCN, 1.0 to 1.05 V, M1P's at NBIAS), node A is
held near its working level by a 12 uA keeper, and BUS is parked at the IBIAS pin (0.56 to 0.67 V) in Hi-Z, so
a connection draws under 0.5 pC from the node that it observes.

## Results

The NMOS core (follower and bias) is drawn in Magic and every row simulates its extraction. The twin, the mux
and the pad switches are still schematics, with estimated wire loads on BUS, OUT and PAD and the twin's n-well
as 1 pF on AP. Each row's worst figure over the corners comes from the `signoff run` that `.ci/run` made on a
clean clone of the follower with its input resistor and the switches inside its loop resized. Single-bench
runs (`signoff sim signoff/nouba.toml BENCH --corner CORNER`) gave the same figures, but for the offset
spread, which read 1.07 mV on the layout before the Cc array went to four plates a row, another draw of the
same 50 seeds. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ff_hot (1.98 V, 105
C, passives low) and ss_cold_low (1.62 V, -40 C, passives low); the IBIAS rows run every corner at 8 and 12
uA. Margin is the distance to the limit as a share of the limit.

NMOS follower, 0.8 to 1.2 V, mode 1:

| Row | Limit | Worst (corner) | Margin | Testbench |
|---|---|---|---|---|
| error (untrimmed) | within +-4 mV | 1.94 mV (ff_hot) | 51 % | bench/dc.sp |
| error_ibias (project row) | within +-4 mV | 2.07 mV (ff_hot, 8 uA) | 48 % | bench/dc.sp |
| offset_sigma (50 fixed seeds) | at most 2 mV | 1.26 mV (tt) | 37 % | bench/offset.sp |
| residual after two-point correction | at most 1 mV | 0.56 mV (ss_cold) | 44 % | bench/correction.sp |
| settling (400 mV step, channel changes, Hi-Z and force to observe) | at most 1000 ns | 829 ns (ss_cold) | 17 % | bench/settle.sp |
| settling_ibias (project row) | at most 1000 ns | 877 ns (ss_cold, 8 uA) | 12 % | bench/settle.sp |
| peaking into 2 and 20 pF, SENSE from 50 Ohm and 10 kOhm at 0.8, 1.0 and 1.2 V | at most 1 dB | 0.88 dB (ff_hot, 20 pF, 10 kOhm at 1.2 V) | 12 % | bench/ac.sp |
| stability into 2 and 20 pF, opened at M2's gate and at the sense input, 0.8 to 1.2 V | at least 45 deg | 50.9 deg (ss_cold, 2 pF, sense input at 0.8 V) | 13 % | bench/loop.sp |
| supply_current (observe) | at most 400 uA | 245 uA (tt) | 39 % | bench/idd.sp |
| model (Verilog-A against the transistors, DC) | at most 1.5 mV | 0.31 mV (ss_cold) | 80 % | tcl/model.tcl |
| model_dynamics (project row) | 1 | 1 at every corner | | tcl/model.tcl |
| noise, 10 Hz to 1 MHz (stretch) | at most 50 uVrms | 36.8 uVrms (ff_hot) | 26 % | bench/noise.sp |
| bandwidth into 20 pF (stretch), lowest of both sources | at least 10 MHz | 6.99 MHz (ss_cold, 10 kOhm); 9.72 MHz from 50 Ohm (ff_hot) | missed | bench/ac.sp |
| core_error (drawn core alone, signoff/core.toml) | within +-4 mV | 1.95 mV (ff_hot) | 51 % | bench/core_dc.sp |

PMOS-input twin, 0.2 to 0.8 V, mode 3 (project rows with the specification's limits):

| Row | Limit | Worst (corner) | Margin | Testbench |
|---|---|---|---|---|
| error_low (untrimmed) | within +-4 mV | -2.33 mV (ff_hot) | 42 % | bench/dc_low.sp |
| error_low_ibias | within +-4 mV | -2.72 mV (ff_hot, 8 uA) | 32 % | bench/dc_low.sp |
| offset_sigma_low (50 fixed seeds, 0.5 V) | at most 2 mV | 1.10 mV (tt) | 45 % | bench/offset_low.sp |
| residual_low (0.3 and 0.6 V after correction at 0.2 and 0.7 V) | at most 1 mV | 0.76 mV (ff_hot) | 24 % | bench/correction_low.sp |
| settling_low (steps, channel changes, Hi-Z and mode 1 to mode 3) | at most 1000 ns | 760 ns (ss_cold) | 24 % | bench/settle_low.sp |
| settling_low_ibias | at most 1000 ns | 856 ns (ss_cold_low, 8 uA) | 14 % | bench/settle_low.sp |
| peaking_low into 2 and 20 pF, input at 0.5 V | at most 1 dB | 0.15 dB (ff_hot, 20 pF) | 85 % | bench/ac_low.sp |
| stability_low into 2 and 20 pF, input at 0.5 V | at least 45 deg | 52.9 deg (ss_cold, 20 pF) | 18 % | bench/loop_low.sp |
| supply_current_low (observe with the twin) | at most 400 uA | 227 uA (tt) | 43 % | bench/idd_low.sp |
| model_low (Verilog-A against the twin, DC) | at most 1.5 mV | 0.83 mV (ss_cold) | 45 % | tcl/model.tcl low |

At 0.8 V, slow and cold, the twin peaks by more than 1 dB into 20 pF and its phase margin falls below 45 deg.

Both followers, the pad and the whole circuit:

| Row | Limit | Worst (corner) | Margin | Testbench |
|---|---|---|---|---|
| overlap (both followers meet the error row) | at least 50 mV | 112 mV (ss_cold) | 123 % | bench/range.sp |
| overlap_ibias | at least 50 mV | 78 mV (ss_cold, 12 uA) | 56 % | bench/range.sp |
| follower_coupling (PAD to BUS, follower disabled) | at most 200 fF | 0.70 fF (ff_hot) | 100 % | bench/coupling.sp |
| twin_coupling (PAD to BUS, twin disabled) | at most 200 fF | 0.00001 fF (ff_hot) | 100 % | bench/coupling.sp |
| pad_cap_hiz (pad in Hi-Z, tester load removed, 0 V to VDD) | at most 2 pF | 1.36 pF (ff_hot) | 32 % | bench/pad_cap.sp |
| connect_charge (charge drawn from the observed node) | at most 0.5 pC | 0.477 pC (ss_cold) | 5 % | bench/charge.sp |
| connect_charge_ibias | at most 0.5 pC | 0.478 pC (ss_cold, 12 uA) | 4 % | bench/charge.sp |
| leakage (Hi-Z, pad 0 to VDD) | at most 200 nA | 127 nA (ff_hot) | 36 % | bench/leak.sp |
| function_typical (eight channels in modes 1 and 3) | at most 10 mV | 1.10 mV (tt) | 89 % | bench/top.sp |
| function (eight channels in modes 1 and 3) | at most 10 mV | 2.28 mV (ff_hot) | 77 % | bench/top.sp |
| force_gap (project row) | at most 10 uA | 1.75 uA (ff_hot) | 83 % | bench/top.sp |
| logic_bench (failures over every word) | 0 | 0 (tt, both models fitted on the transistors) | | bench/logic/logic.tcl |
| logic_reset | 0 | 0 (Icarus) | | bench/logic/reset_tb.sv |
| setup_slack (routed register) | at least 0 ns | 19.97 ns (fast Liberty) | | flow/check.sh |
| hold_slack (routed register) | at least 0 ns | 0.129 ns (fast Liberty) | | flow/check.sh |
| route_violations (routed register) | 0 | 0 | | flow/check.sh |

## Pad load and charge

The pad in Hi-Z carries no follower's level shifter, because M11 and M11P sense PAD only while their own
follower observes. The pad_cap testbench reads the admittance of the IP's PAD pin at 10 Hz and 20 Hz with the
tester's load removed, so that capacitance behind a high resistance counts too.

| Pad state | tt | ss_cold | ff_hot | ss_cold_low |
|---|---|---|---|---|
| Hi-Z, at 0.2 V | 0.58 pF | 0.59 pF | 0.57 pF | 0.59 pF |
| Hi-Z, at 0.5 V | 0.55 pF | 0.57 pF | 0.53 pF | 0.57 pF |
| Hi-Z, at 1.0 V | 0.47 pF | 0.49 pF | 0.44 pF | 0.49 pF |
| Hi-Z, largest over 0 V to VDD | 1.02 pF | 0.61 pF | 1.36 pF | 0.61 pF |
| mode 1, added by the disabled twin (0.8 to 1.2 V) | 0.11 pF | 0.12 pF | 0.10 pF | 0.12 pF |
| mode 3, added by the disabled NMOS follower (0.2 to 0.8 V) | 0.48 pF | 0.46 pF | 0.48 pF | 0.46 pF |

The largest Hi-Z values are read with the pad at or near VDD, where the pad reaches OUT's capacitance through
the off output switch. MSP11's gate over its own n-well, which sits on PAD, adds 0.15 to 0.25 pF from 1.0 V
down to 0.2 V (a scratch pad_cap run at tt with that well on VDD), and the resized output switch about 0.03 pF.
In mode 1 and mode 3 the observing follower drives the pad and the tester's 20 pF, so the table gives only
what the other, disabled follower adds. At ff, 1.98 V, -40 C the pad_cap testbench stops on its own check
with the pad at VDD (crossing run), and a scratch run of its deck down to 1 mHz reads 1.93 pF there.

Every connection, mode change and channel change draws charge from the observed node through its 10 kOhm. The
charge testbench moves the switch lines as the register orders them (lines that open fall at the applying edge,
lines that close rise 50 ns later, each through 2 kOhm) and integrates the node's current over 1.7 us. Each
change out of Hi-Z runs twice, with the tester holding the pad at 0 V and at VDD during Hi-Z. The worst over
the four corners and IBIAS of 8, 10 and 12 uA:

| Change | Levels | Largest charge |
|---|---|---|
| Hi-Z to mode 1 | 0.8 and 1.2 V | 0.450 pC (1.2 V, pad held at VDD, ff_hot, 8 uA) |
| Hi-Z to mode 3 | 0.2 and 0.8 V | -0.175 pC (0.2 V, ff_hot, 12 uA) |
| mode 1 to mode 3 | 0.2, 0.5 and 0.8 V | 0.071 pC (0.8 V, ff_hot, 8 uA) |
| mode 3 to mode 1 | 0.8, 1.0 and 1.2 V | 0.339 pC (1.2 V, ff_hot, 8 uA) |
| force to observe | mode 1 at 1.0 V, mode 3 at 0.5 V | -0.091 pC (mode 1, ff_hot, 12 uA) |
| channel change in mode 1 | 0.8 V to 1.2 V and back | 0.478 pC (ss_cold, 12 uA) |
| channel change in mode 3 | 0.2 V to 0.8 V and back | -0.135 pC (ff_hot, 12 uA) |
| mode 1 to mode 3 at 1.2 V (twin woken above its range, no row) | 1.2 V | 0.571 pC (ss_cold_low, 8 uA) |
| mode 3 to mode 1 at 0.2 V (follower woken below its range, no row) | 0.2 V | -1.226 pC (ss_cold, 12 uA) |

The last two changes wake a follower outside its own range, whose input device has no bootstrap, so they stay
out of the connect_charge row. The second grew from 0.36 pC on the first cut, because M1's gate is now parked
at 1.0 V rather than at VSS.

When the twin wakes at 0.2 V from Hi-Z the pad overshoots by 150 to 164 mV before it settles (settle_low, every
corner), against an aim of 50 mV, because M1P's and M11P's gates are parked at NBIAS and AP drags BP through Cc
at wake. At 0.8 V it overshoots by 10 to 61 mV. A change from mode 1 to mode 3 at 0.8 V droops the pad by up to
234 mV at ff_hot. Settling holds in every case, and signoff/pending keeps the overshoot.

We aimed for 30 % margin on every row. Settling of both followers, the NMOS follower's peaking and phase
margin, the twin's phase margin and residual, and the charge of a channel change in mode 1 keep less, and
signoff/pending lists them with the stretch bandwidth. The crossing runs outside CI (`make crossings`, 2024 s
with three runs at a time) are recorded in doc/crossings.rst, every figure with its run and netlist. Eleven of
those runs failed or missed a row: the twin's error at sf, 1.62 V, -40 C (6.17 mV) and its residual at fs,
1.62 V, -40 C (1.56 mV) after the recorded attempts, the twin's settling at ff, 1.62 V, 105 C with IBIAS 8 uA
(1054 ns), the pad_cap testbench at ff, 1.98 V, -40 C, which stopped on its own check of the reading, and the
stretch bandwidth seven times. signoff/pending lists each.

The ac testbench drives SENSE from 50 Ohm, as the tester drives the sense pad or a regulator drives its output,
and from 10 kOhm, each at 0.8, 1.0 and 1.2 V, into 2 pF and 20 pF with 1 MOhm. The peaking row holds the worst
of these cases and the bandwidth row the lowest. The loop testbench opens the follower's loop at M2's gate and
at the input of M11's sense switch, which cuts every path through M11's gates, at the same three levels, and
the stability row holds the smallest margin. Inside the follower a 5 kOhm poly resistor (RIN) lies between the
input switch and M1's gate, so the input shunt's pole damps the follower whatever drives the node. The
datasheet's response curve is the 50 Ohm source at 1.0 V.

The noise figure is the .noise analysis of the follower in observe mode, referred to the input, including the
10 kOhm source's thermal noise. The force_gap row bounds the tester's current while a forced channel moves
with the tester driving, so that the BUS park can never short a forced pad. The coupling rows bound what a
disabled follower feeds from PAD back to BUS.

The whole-circuit testbench ramps VDD from 0 V with RST_N low, observes all eight channels in mode 1 and again in
mode 3, forces two channels and parks the pad in Hi-Z, and shows both followers coming up from reset. The
specification's start-up check has no row here, because neither bias has a self-biased loop and every current
in the IP comes from IBIAS.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and it must fail the
item named. All six were caught in the signoff runs that `.ci/run` made on a clean clone of the mended
follower, which give the figures.

| Fault | Patch | Fails | Figure under the fault |
|---|---|---|---|
| p-well of M1 and M11 tapped to VSS in the layout | tests/faults/pwell_to_vss.patch | lvs (signoff/core.toml) | LVS mismatch |
| M2 as standard Vt in the schematic and the layout script | tests/faults/m2_standard_vt.patch | model row | 32.9 mV at ss_cold |
| output switch PMOS gate on OBSERVE_ON in padsw | tests/faults/padsw_pmos_polarity.patch | error row (dc testbench) | -163.7 mV at ss_cold |
| register's gap removed | tests/faults/register_no_gap.patch | logic_bench | 2693 failures |
| n-well of M1P and M11P tied to VDD in the twin's schematic | tests/faults/twin_well_to_vdd.patch | error_low_ibias row (dc_low testbench) | 4.35 mV at ss_cold with IBIAS 12 uA, against 2.41 mV without it |
| M1's gate parked at VSS again, in the schematic and the layout script | tests/faults/g1_park_vss.patch | connect_charge row (charge testbench) | 1.80 pC at ss_cold |

What is not met or not built yet is listed in signoff/pending, which CI prints. The design failures met so far,
with their causes and fixes, are in doc/failures.rst, and the design review table with the run that covers each
case is in doc/design_review.rst.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one domain for the analog blocks and the register |
| IBIAS | input | 10 uA into the pin | every bias current is mirrored from it |
| IN0 to IN6 | input | 0.2 to 1.2 V | internal nodes of the transceiver, 0.8 to 1.2 V through the follower (mode 1) and 0.2 to 0.8 V through the twin (mode 3) |
| SENSE | input | 0.2 to 1.2 V | sense pad, driven by the tester |
| PAD | inout | 0 to VDD | test pad |
| TCK, TDI, UPDATE, RST_N | input | 1.8 V logic | TCK up to 10 MHz, RST_N asynchronous and active low |
| TDO | output | 1.8 V logic | last bit of the shift register |

The register shifts a 5-bit word on rising TCK while UPDATE is low, least significant bit first, and applies it
on a rising TCK with UPDATE high.

| Bits | Field | Values |
|---|---|---|
| 2:0 | channel | 0 to 2 select IN0 to IN2, 3 selects SENSE, 4 to 7 select IN3 to IN6 |
| 4:3 | mode | 0 Hi-Z, 1 observe with the follower, 2 force, 3 observe with the twin |

| Mode | Lines | Pad |
|---|---|---|
| 0 Hi-Z | PULLDOWN | open, BUS parked at the IBIAS pin's level, both followers disabled |
| 1 observe | SEL of the channel, OBSERVE, OUTPUT_SWITCH | driven by the NMOS follower, 0.8 to 1.2 V |
| 2 force | SEL of the channel, FORCE | connected to the channel through the force switch |
| 3 observe low | SEL of the channel, OBSERVE_LOW, OUTPUT_SWITCH | driven by the twin, 0.2 to 0.8 V |

Switches that must open do so at the applying edge, and those that must close follow at the next falling TCK
edge. A line that keeps its state does not move, so a channel change in an observe mode leaves the follower and
the output switch on, and a change between modes 1 and 3 keeps the output switch closed while one follower hands
over to the other. Reset gives Hi-Z. Mode 0 is the only Hi-Z code: in the first release mode 3 was Hi-Z too, and
a tester program that parked the pad there must now park it in mode 0, because in mode 3 the twin drives the
pad.

Nodes below 0.8 V are corrected with the twin's own two points. The tester reads the node's channel in mode 3
with the channel driven to 0.2 V and to 0.7 V, takes gain = (P2 - P1) / 0.5 V and offset = P1 - 0.2 V x gain, and
corrects every later reading as (P - offset) / gain. Both points lie inside the twin's range at the four
corners of the configuration, and bench/correction_low.sp checks the result at 0.3 V and 0.6 V. The
first-release procedure on SENSE at 0.8 V and 1.2 V stands for the follower. Take the two points again at each
supply and temperature at which the die is read.

## Area

The drawn core measures 55,173 um2 (AREA core from `make layout`), of which the Cc array of ten plates, four
to a row, takes 14,961 um2 and M4's group with the bias sinks 6,138 um2. It grew from 53,103 um2 with RIN,
MSP11's own n-well and the trunk between RIN and the input switch, and the Cc array went from five plates a row
to four to keep the core's height. Before that it grew from 47,287 um2 when Cc went from eight to ten plates
and from 45,006 um2 with the parks of G1 and A and M11's sense switch. The twin, the mux and the pad switches are not drawn yet. From its schematic, the twin's
devices take 6,932 um2 of gate in follower_low (M11P 4,505, M2P 878, M1P 751) and 2,167 um2 in bias_low, with
10,240 um2 of MIM (Cc of 20.7 pF), so about 19,400 um2 before wiring. The mux adds eight small TGs and
inverters. `make layout` writes build/layout/core.gds and `make png` renders it to doc/core_layout.png.

![Drawn core](doc/core_layout.png)

## Register layout

The test-control register (module nouba_ctrl in rtl/nouba_ctrl.sv) goes through the stock OpenROAD flow
(OpenROAD-flow-scripts in $FLOW_HOME, platform sky130hd). The flow reads the SystemVerilog with Yosys's
read_slang. `make flow` takes flow/config.mk and flow/nouba_ctrl.sdc, runs the flow to the final GDS and the
platform's KLayout DRC in build/flow with one thread, and takes about 100 s.

We time the register at two Liberty corners of the kit's sky130_fd_sc_hd library, both at -40 C, because at
1.60 V the cells are slower cold than hot. The flow repairs both corners with a hold margin of 0.1 ns. The
slacks below come from the flow bench on the routed register (`signoff sim signoff/nouba.toml flow`).

| Corner | Liberty | Setup slack | Hold slack |
|---|---|---|---|
| slow | ss, 1.60 V, -40 C | 20.22 ns | 0.943 ns |
| fast | ff, 1.95 V, -40 C | 19.97 ns | 0.129 ns |

The constraints are those of a slow test register. A 5 % derate is applied on every delay (late paths 1.05,
early paths 0.95), and the flow repairs with the same derate because the SDC carries it.

| Constraint | Value |
|---|---|
| TCK period | 100 ns (10 MHz), uncertainty 0.25 ns |
| TDI, UPDATE, RST_N input delay | 30 ns max, 10 ns min, from rising TCK |
| TDO output delay | 30 ns max, 0 ns min, 50 fF |
| SEL[7:0], OBSERVE, OBSERVE_LOW, OUTPUT_SWITCH, FORCE, PULLDOWN output delay | 20 ns max, 0 ns min, 100 fF |

The register is clocked on both TCK edges, so close_toggle and the lines it gates see half-period paths. The
worst setup slack is the recovery of RST_N at close_toggle, the one falling-edge flop, and the worst hold slack
is the load-enable loop of the applied word at the fast corner.

The routed register has 153 cells without taps and fill, among them 25 flops. They take 1,456 um2 of cell area
in a block of 70 um by 70 um. The route has no DRC or
antenna violation, and the KLayout deck finds nothing in the final GDS.

The flow bench (flow/check.sh, flow/check.tcl) reads the final database with the Liberty of each corner, the
SDC and the flow's OpenRCX SPEF, and prints the worst slack over both corners. Its violations figure is the sum
of the detailed router's DRC count, the nets that check_antennas reports, the KLayout DRC items, the max slew
and capacitance violations, and a constraint error from check_setup (an unconstrained endpoint or a missing
clock). The bench fails when a report is missing, cannot be parsed, or is older than the RTL, the SDC or the
configuration, so `make test` builds the flow before signoff. The flow's LVS target is not used, because it
fails as installed.

![Routed register](doc/register_layout.png)

## Building and testing

The project needs the signoff command `signoff`, which judges every row against the locked specification table
in signoff/nouba.limits.toml and signoff/core.limits.toml. Only a run whose last line is SIGNOFF PASS is signed
off. signoff/core.toml ends in SIGNOFF PASS, and signoff/nouba.toml in SIGNOFF PASS with every row met on the
extracted core and the other blocks' schematics. signoff/pending keeps the project's own open cases (the stretch
bandwidth, settling with TCK at 1 MHz, the crossings that miss, the rows below the margin aim, the twin's
overshoot at wake, the follower's input capacitance, OUT floating in Hi-Z, and the twin, the mux and the pad
switches that are not drawn yet), which CI prints. The locked
limits of the drawn twin, mux and pad switches (signoff/core_low.limits.toml, mux.limits.toml and
padsw.limits.toml) are copied but not yet included, because those blocks have no layout.

| Command | What it does |
|---|---|
| `make` | netlists the schematics into build/, compiles the register for d_cosim and runs the whole-circuit testbench at tt, printing its figures |
| `make layout` | runs layout/core.tcl in Magic with the kit's magicrc and writes build/layout/core.gds |
| `make flow` | takes the register through the stock OpenROAD flow into build/flow |
| `make test` | the Tcl packages' known-answer tests, the pending list, the whole `signoff run` of signoff/core.toml and signoff/nouba.toml, and the datasheet into build/ (what CI runs) |
| `make crossings` | the crossing runs outside CI, written to doc/crossings.rst |
| `make residual-record` | the residual after the two-point correction over 3000 model dies, outside CI, written to doc/residual_record.csv |
| `make datasheet` | writes doc/datasheet.rst and its curves (doc/datasheet_*.png) again from the last signoff run; CI writes the same into build/datasheet/check |
| `make png` | renders the drawn core to doc/core_layout.png and the routed register to doc/register_layout.png with KLayout's Python module ($PYTHON_EXE) |

Tools: ngspice 45 with d_cosim and Icarus (ivlng), xschem with the kit's xschemrc, Icarus Verilog, Magic with
the kit's magicrc and Netgen (through signoff), OpenROAD, Yosys and KLayout with OpenROAD-flow-scripts in
$FLOW_HOME, OpenVAF for the Verilog-A model, KLayout's Python module for the layout images, gnuplot from
Debian's gnuplot-nox for the datasheet's curves, Tcl 8.6 with tcllib and the SKY130 kit under $PDK_ROOT.
`.ci/run` installs the Debian packages and runs `make test`.

The xschem schematics in xschem/ are the sources of the leaf cells, every one drawn by hand. The mux is eight
instances of one channel cell, xschem/mux_channel.sch, in xschem/mux.sch. spice/core.spice, spice/core_low.spice and spice/nouba.spice
are hand-written, and layout/core.tcl draws the core from the kit's device generators. bench/stimulus.tcl writes
the register stimulus of the settle, settle_low and top testbenches and the switch lines of the charge testbench, bench/margins_low.tcl writes the twin's
margins testbench, tests/cases/make_cases.tcl writes the known-answer cases of the measurement package, and
tests/cases/make_logic_cases.tcl those of the logic checks. The logic bench and its reset test are described in
doc/logic.rst. model/buffer.va is the Verilog-A model of either follower, which `make model` compiles with
OpenVAF, and tcl/residual_record.tcl writes doc/residual_record.csv.
