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

Every figure comes from one `signoff run` of signoff/nouba.toml on the schematic netlists (xschem netlists of
the leaf cells, with junction areas and estimated wire loads on BUS, OUT and PAD). The core is not drawn yet, so
no figure is extracted. The tt column is the typical corner (1.8 V, 27 C); the worst column covers tt, ss_cold
(1.62 V, -40 C, passives high), ff_hot (1.98 V, 105 C, passives low) and ss_cold_low (1.62 V, -40 C, passives
low), and the IBIAS rows run every corner at 8 and 12 uA.

| Row | Limit | tt | Worst (corner) | Testbench | Status |
|---|---|---|---|---|---|
| error (untrimmed, 0.8 to 1.2 V) | within +-4 mV | -1.24 mV | 1.85 mV (ff_hot) | bench/dc.sp | met |
| offset_sigma (50 fixed seeds) | at most 2 mV | 0.99 mV | tt only | bench/offset.sp | met |
| residual after two-point correction | at most 1 mV | 0.41 mV | 0.59 mV (ss_cold) | bench/correction.sp | met |
| settling (400 mV step, channel changes, Hi-Z and force to observe) | at most 1000 ns | 732 ns | 781 ns (ss_cold) | bench/settle.sp | met, 22 % margin |
| peaking into 2 pF | at most 1 dB | 0.02 dB | 0.08 dB (ff_hot) | bench/ac.sp | met |
| peaking into 20 pF | at most 1 dB | 0.53 dB | 0.85 dB (ff_hot) | bench/ac.sp | met, 15 % margin |
| stability into 2 pF | at least 45 deg | 74.5 deg | 60.7 deg (ss_cold) | bench/loop.sp | met |
| stability into 20 pF | at least 45 deg | 74.2 deg | 68.1 deg (ss_cold_low) | bench/loop.sp | met |
| leakage (Hi-Z, pad 0 to VDD) | at most 200 nA | ff_hot only | 39.2 nA (ff_hot) | bench/leak.sp | met |
| supply_current (observe) | at most 400 uA | 214 uA | tt only | bench/idd.sp | met |
| function_typical (whole circuit) | at most 10 mV | 0.77 mV | tt only | bench/top.sp | met |
| function (whole circuit) | at most 10 mV | 0.77 mV | 1.72 mV (ff_hot) | bench/top.sp | met |
| error_ibias (project row, 8 and 12 uA) | within +-4 mV | -1.69 mV (12 uA) | 1.99 mV (ff_hot, 8 uA) | bench/dc.sp | met |
| settling_ibias (project row, 8 and 12 uA) | at most 1000 ns | 793 ns (8 uA) | 842 ns (ss_cold, 8 uA) | bench/settle.sp | met, 16 % margin |
| force_gap (project row) | at most 10 uA | 1.51 uA | 1.87 uA (ff_hot) | bench/top.sp | met |
| noise, 10 Hz to 1 MHz (stretch) | at most 50 uVrms | 30.5 uVrms | 35.2 uVrms (ff_hot) | bench/noise.sp | met |
| bandwidth into 20 pF (stretch) | at least 10 MHz | 10.6 MHz | 9.33 MHz (ff_hot) | bench/ac.sp | missed |
| model | at most 1.5 mV | | | not built | pending |
| logic_bench, logic_reset | 0 | | | not built | pending |
| setup_slack, hold_slack, route_violations | | | | not built | pending |

We aimed for 30 % margin on every row. Settling (781 ns against the 700 ns aim, 842 ns with IBIAS at 8 uA) and
20 pF peaking (0.85 dB against 0.7 dB) keep less, because Rz and Cc trade the tail of the Rz Cc doublet against
peaking into 20 pF and the phase margin with the drawn core's capacitance on B. The bandwidth stretch was given
up for that phase margin. With TCK at 1 MHz the switches close 500 ns after the applying edge, so settling from
that edge reaches 1231 ns at ss_cold (signoff/pending). The crossing runs outside CI (`make crossings`) are
recorded in doc/crossings.rst, every figure with its run.

The noise figure is the .noise analysis of the follower in observe mode, referred to the input. The force_gap
row belongs to the project's own configuration. It bounds the tester's current while a forced channel moves
with the tester driving, so that the BUS pull-down can never short a forced pad.

The whole-circuit testbench ramps VDD from 0 V with RST_N low and shows the follower coming up from reset. The
specification's start-up check has no row here, because the bias has no self-biased loop and every current in
the IP comes from IBIAS.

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

Nothing is drawn yet. The estimate is 2.5 times the gate area of every transistor with the MIM capacitors placed
beside the devices: core about 19,500 um2 (4,400 um2 of gate, 8,400 um2 of MIM), mux and pad switches about
1,600 um2, so about 0.021 mm2 in all. The plan's 12,000 um2 for the core assumed 11 pF of Cc and 41 um2
input devices.

## Building and testing

The project needs the signoff command `signoff`, which judges every row against the locked specification table
in signoff/nouba.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in
SIGNOFF OPEN, because the model, the logic bench and the register's flow are not built yet.

| Command | What it does |
|---|---|
| `make` | netlists the schematics into build/, compiles the register for d_cosim and runs the whole-circuit testbench at tt, printing its figures |
| `make test` | the Tcl package's known-answer tests, the pending list and the whole `signoff run` (what CI runs) |

Tools: ngspice 45 with d_cosim and Icarus (ivlng), xschem with the kit's xschemrc, Icarus Verilog, Tcl 8.6 with
tcllib and the SKY130 kit under $PDK_ROOT. `.ci/run` installs the Debian packages and runs `make test`.

The xschem schematics in xschem/ are the sources of the leaf cells, and spice/core.spice and spice/nouba.spice
are hand-written. bench/stimulus.tcl writes the register stimulus of the settle and top testbenches, and
tests/cases/make_cases.tcl writes the known-answer cases of the measurement package.
