# Nouba

Nouba is an analog test-access buffer for a 1.8 V SKY130 optical-link transceiver. It brings one of three
internal DC nodes (IN0 to IN2) or the sense pad (SENSE) out to the test pad, where the tester reads it with
20 pF in parallel with 1 MOhm. The buffer is a shifted super-gm source follower, so its output sits one matched
Vgs above the input device's source and the input Vgs cancels without trim. A four-input transmission-gate mux
selects the node, pad switches give Hi-Z and a direct force path from the pad to the selected node, and a serial
test-control register sets channel and mode with break-before-make switching.

```
 IN0 IN1 IN2 SENSE
  |   |   |   |
 +-----------------+  BUS   +------------------------+  OUT  +-----------------+
 | mux: 4 lvt TGs  |------->| core: follower + bias  |------>| padsw: output   |--+-- PAD
 | and a pull-down |   |    | M1 M11 M2 M3 M4, Rz Cc |<------| and force       |  |  (20 pF || 1 MOhm)
 +-----------------+   |    +------------------------+  PAD  | switches        |  |
        ^              |              ^ IBIAS (10 uA)        +-----------------+  |
        |              +-------------------------- force path ------------------+
 +----------------------------------------------------+
 | ctrl: 5-bit shift register, decode, gap on the     |<-- TCK TDI UPDATE RST_N
 | falling TCK edge; SEL[3:0] OBSERVE FORCE PULLDOWN  |--> TDO
 +----------------------------------------------------+
```

## Results

The core (follower and bias) is drawn in Magic and signed on its extracted netlist; the mux and the pad switches
are still schematics, with estimated wire loads on BUS, OUT and PAD. Each row's worst figure over the corners is
given twice. The extracted column comes from one `signoff run signoff/nouba.toml`, in which the core is Magic's
extraction of build/layout/core.gds. The schematic column comes from `signoff sim signoff/nouba.toml` with
`--schematic` over the same benches and corners, where the core is the xschem netlist without the p-well to deep
n-well junction of the input pair, which only the extraction carries (122 fF on node A). The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ff_hot (1.98 V, 105 C, passives low) and ss_cold_low
(1.62 V, -40 C, passives low); the IBIAS rows run every corner at 8 and 12 uA.

| Row | Limit | Schematic, worst (corner) | Extracted core, worst (corner) | Testbench | Status |
|---|---|---|---|---|---|
| error (untrimmed, 0.8 to 1.2 V) | within +-4 mV | 1.89 mV (ff_hot) | 1.93 mV (ff_hot) | bench/dc.sp | met |
| offset_sigma (50 fixed seeds) | at most 2 mV | 1.55 mV (tt) | 1.42 mV (tt) | bench/offset.sp | met |
| residual after two-point correction | at most 1 mV | 0.58 mV (ss_cold) | 0.58 mV (ss_cold) | bench/correction.sp | met |
| settling (400 mV step, channel changes, Hi-Z and force to observe) | at most 1000 ns | 774 ns (ss_cold) | 800 ns (ss_cold) | bench/settle.sp | met, 20 % margin |
| peaking into 2 and 20 pF | at most 1 dB | 0.82 dB (ff_hot, 20 pF) | 0.81 dB (ff_hot, 20 pF) | bench/ac.sp | met, 19 % margin |
| stability into 2 and 20 pF | at least 45 deg | 60.1 deg (ss_cold, 2 pF) | 53.2 deg (ss_cold, 2 pF) | bench/loop.sp | met |
| leakage (Hi-Z, pad 0 to VDD) | at most 200 nA | 38.5 nA (ff_hot) | 38.4 nA (ff_hot) | bench/leak.sp | met |
| supply_current (observe) | at most 400 uA | 213.6 uA (tt) | 213.6 uA (tt) | bench/idd.sp | met |
| function_typical (whole circuit) | at most 10 mV | 0.80 mV (tt) | 0.81 mV (tt) | bench/top.sp | met |
| function (whole circuit) | at most 10 mV | 1.76 mV (ff_hot) | 1.81 mV (ff_hot) | bench/top.sp | met |
| error_ibias (project row, 8 and 12 uA) | within +-4 mV | 2.03 mV (ff_hot, 8 uA) | 2.06 mV (ff_hot, 8 uA) | bench/dc.sp | met |
| settling_ibias (project row, 8 and 12 uA) | at most 1000 ns | 835 ns (ss_cold, 8 uA) | 864 ns (ss_cold, 8 uA) | bench/settle.sp | met, 14 % margin |
| force_gap (project row) | at most 10 uA | 1.89 uA (ff_hot) | 1.81 uA (ff_hot) | bench/top.sp | met |
| noise, 10 Hz to 1 MHz (stretch) | at most 50 uVrms | 35.2 uVrms (ff_hot) | 35.1 uVrms (ff_hot) | bench/noise.sp | met |
| bandwidth into 20 pF (stretch) | at least 10 MHz | 9.42 MHz (ff_hot) | 9.28 MHz (ff_hot) | bench/ac.sp | missed |
| core_error (drawn core alone, signoff/core.toml) | within +-4 mV | | 1.94 mV (ff_hot) | bench/core_dc.sp | met |
| model (Verilog-A against the transistors, DC) | at most 1.5 mV | 0.52 mV (ss_cold) | 0.52 mV (ss_cold) | tcl/model.tcl | met |
| model_dynamics (project row, second-order fit within 0.02 Np) | 1 | | 1 at every corner | tcl/model.tcl | met |
| logic_bench (failures of the register over every word) | 0 | | 0 (tt, model fitted to the extracted core) | bench/logic/logic.tcl | met |
| logic_reset (outputs unknown or not Hi-Z after reset) | 0 | | 0 (Icarus) | bench/logic/reset_tb.sv | met |
| setup_slack (routed register) | at least 0 ns | | 20.01 ns (fast Liberty) | flow/check.sh | met |
| hold_slack (routed register) | at least 0 ns | | 0.107 ns (fast Liberty) | flow/check.sh | met |
| route_violations (routed register) | 0 | | 0 | flow/check.sh | met |

signoff labels the extracted rows "on the schematic" because the mux and the pad switches are not drawn yet.
The model's schematic figure comes from `signoff sim signoff/nouba.toml model --schematic` at each corner. The
logic, reset and flow rows have one run each, in the same signoff run as the extracted column. The model, its
fit and the residual record are described in doc/model.rst, and the logic bench and its reset test in
doc/logic.rst. doc/datasheet.rst gives every row at every corner with the netlist it comes from, the fitted
model parameters, the residual distribution over 3000 model dies and the main curves.
signoff/core.toml ends in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an
LVS match of the drawn core against spice/core.spice, core_error on the extraction at tt, ss_cold and ff_hot,
and its planted fault (tests/faults/pwell_to_vss.patch, the p-well of M1 and M11 tapped to VSS) failing LVS.

We aimed for 30 % margin on every row. Settling (800 ns extracted against the 700 ns aim, 864 ns with IBIAS at
8 uA) and 20 pF peaking (0.81 dB against 0.7 dB) keep less, because Rz and Cc trade the tail of the Rz Cc doublet
against peaking into 20 pF and the phase margin with the drawn core's capacitance on B. The bandwidth stretch
was given up for that phase margin. With TCK at 1 MHz the switches close 500 ns after the applying edge, so
settling from that edge passes 1 us (signoff/pending). At the sf crossing (1.62 V, -40 C) the bias cascode MNVC
keeps only 27 mV of saturation margin, and 2 mV at IBIAS 12 uA (signoff/pending). The offset sigma of 50 fixed
seeds moves between 1.0 and 1.6 mV from one netlist to the next, because each netlist draws its devices'
mismatch in another order. The crossing runs outside CI (`make crossings`) are recorded in doc/crossings.rst,
every figure with its run and netlist.

The noise figure is the .noise analysis of the follower in observe mode, referred to the input. The force_gap
row belongs to the project's own configuration. It bounds the tester's current while a forced channel moves
with the tester driving, so that the BUS pull-down can never short a forced pad.

The whole-circuit testbench ramps VDD from 0 V with RST_N low and shows the follower coming up from reset. The
specification's start-up check has no row here, because the bias has no self-biased loop and every current in
the IP comes from IBIAS.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and it must fail the
item named. The figures come from the signoff run of the extracted column.

| Fault | Patch | Fails | Figure under the fault |
|---|---|---|---|
| p-well of M1 and M11 tapped to VSS in the layout | tests/faults/pwell_to_vss.patch | lvs (signoff/core.toml) | LVS mismatch |
| M2 as standard Vt in the schematic and the layout script | tests/faults/m2_standard_vt.patch | model row | 44.4 mV at ss_cold; the fitted offset at tt moves from -4.8 to +20.3 mV |
| output switch PMOS gate on OBSERVE_ON in padsw | tests/faults/padsw_pmos_polarity.patch | error row (dc testbench) | -180.6 mV at ss_cold_low |
| register's gap removed | tests/faults/register_no_gap.patch | logic_bench | 1155 failures |

What is not met or not built yet is listed in signoff/pending, which CI prints. The design failures met so far,
with their causes and fixes, are in doc/failures.rst, and the design review table with the run that covers each
case is in doc/design_review.rst.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one domain for the analog blocks and the register |
| IBIAS | input | 10 uA into the pin | every bias current is mirrored from it |
| IN0, IN1, IN2 | input | 0.8 to 1.2 V | internal nodes of the transceiver |
| SENSE | input | 0.8 to 1.2 V | sense pad, driven by the tester |
| PAD | inout | 0 to VDD | test pad |
| TCK, TDI, UPDATE, RST_N | input | 1.8 V logic | TCK up to 10 MHz, RST_N asynchronous and active low |
| TDO | output | 1.8 V logic | last bit of the shift register |

The register shifts a 5-bit word on rising TCK while UPDATE is low, least significant bit first, and applies it
on a rising TCK with UPDATE high.

| Bits | Field | Values |
|---|---|---|
| 2:0 | channel | 0 to 2 select IN0 to IN2, 3 selects SENSE, 4 to 7 select nothing |
| 4:3 | mode | 0 Hi-Z, 1 observe, 2 force, 3 Hi-Z |

Switches that must open do so at the applying edge, and those that must close follow at the next falling TCK
edge. PULLDOWN holds BUS low only when the applied word selects neither a channel nor force.

## Area

The drawn core measures 44,367 um2 (core.area_um2 from `signoff run signoff/core.toml`), of which the Cc array
takes about 9,950 um2 and M4's group with the bias sinks 6,140 um2. The mux and the pad switches are not drawn
yet. `make layout` writes build/layout/core.gds and `make png` renders it to doc/core_layout.png.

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
| slow | ss, 1.60 V, -40 C | 20.38 ns | 0.895 ns |
| fast | ff, 1.95 V, -40 C | 20.01 ns | 0.107 ns |

The constraints are those of a slow test register. A 5 % derate is applied on every delay (late paths 1.05,
early paths 0.95), and the flow repairs with the same derate because the SDC carries it.

| Constraint | Value |
|---|---|
| TCK period | 100 ns (10 MHz), uncertainty 0.25 ns |
| TDI, UPDATE, RST_N input delay | 30 ns max, 10 ns min, from rising TCK |
| TDO output delay | 30 ns max, 0 ns min, 50 fF |
| SEL[3:0], OBSERVE, FORCE, PULLDOWN output delay | 20 ns max, 0 ns min, 100 fF |

The register is clocked on both TCK edges, so close_toggle and the lines it gates see half-period paths. The
worst setup slack is the recovery of RST_N at close_toggle, the one falling-edge flop, and the worst hold slack
is the load-enable loop of the applied word at the fast corner.

The routed register has 107 cells without taps and fill, among them 19 flops, 26 buffers from timing repair
and 4 clock buffers. They take 1,114 um2 of cell area in a block of 70 um by 70 um. The route has no DRC or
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
off. Both signoff/core.toml and signoff/nouba.toml end in SIGNOFF PASS. signoff/pending keeps the project's own
open cases (the stretch bandwidth, settling with TCK at 1 MHz, the sf crossing and the floating nodes in
Hi-Z), which CI prints.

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

The xschem schematics in xschem/ are the sources of the leaf cells, spice/core.spice and spice/nouba.spice are
hand-written, and layout/core.tcl draws the core from the kit's device generators. bench/stimulus.tcl writes the register stimulus of the settle and top testbenches,
tests/cases/make_cases.tcl writes the known-answer cases of the measurement package, and
tests/cases/make_logic_cases.tcl those of the logic checks. The logic bench and its reset test are described in
doc/logic.rst. model/buffer.va is the Verilog-A model, which `make model` compiles with OpenVAF, and
tcl/residual_record.tcl writes doc/residual_record.csv.
