Logic bench
===========

The ``logic`` bench of signoff/nouba.toml checks the test-control register together with the switches that it
drives. The register's RTL runs in Icarus through d_cosim, with the bridges and pin resistances of
bench/ctrl.inc and bench/register.inc. The mux and the pad switches are transistors from the cell netlists that
signoff hands to the bench, and the Verilog-A buffer model stands in for each follower. The same command then runs
the reset test in Icarus. Both rows sit at tt, because the register is logic and has no corners of its own.

Decode
------

The register applies a 5-bit word, channel in bits 2:0 and mode in bits 4:3. Channel codes 0 to 2 select IN0 to
IN2, 3 selects SENSE and 4 to 7 select IN3 to IN6. Mode 0 is the only Hi-Z code, so a program written for the
first release that parks in mode 3 now enables the twin.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Mode
     - Use
     - Lines closed once the gap has ended
   * - 0
     - Hi-Z
     - PULLDOWN only, whatever the channel code
   * - 1
     - observe, NMOS follower
     - SEL of the channel, OBSERVE, OUTPUT_SWITCH
   * - 2
     - force
     - SEL of the channel, FORCE
   * - 3
     - observe, twin
     - SEL of the channel, OBSERVE_LOW, OUTPUT_SWITCH

The lines are the decode of the applied word masked by the lines held at the applying edge while the gap lasts.
A line can only be cleared by the mask, so no state of the register, reachable or not, closes two SEL lines, two
of OBSERVE, OBSERVE_LOW and FORCE, FORCE with OUTPUT_SWITCH, or PULLDOWN with a SEL line or FORCE. We checked
this once over every applied word, every held state and both gap states (524,288 states) in Icarus. A line
that both words close stays closed through the gap. A change from mode 1 to mode 3 on one channel therefore
keeps SEL and OUTPUT_SWITCH closed, opens OBSERVE at the applying edge and closes OBSERVE_LOW at the next falling
TCK edge.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - In the bench
   * - register
     - build/nouba_ctrl.vvp through d_cosim, bridges at {vdd}, 2 kOhm output resistance per line
   * - register pins
     - TCK, TDI, UPDATE and RST_N through 1 kOhm onto 0.5 pF, driven with 2 ns edges
   * - mux, padsw
     - transistor netlists of the cells, with the wire loads of the top netlist on BUS, OUT and PAD; the output
       switch is driven by OUTPUT_SWITCH
   * - followers
     - two nouba_buffer models from BUS to OUT, one enabled by OBSERVE with the NMOS follower's parameters and
       one enabled by OBSERVE_LOW with the twin's
   * - channels
     - IN0 0.85 V, IN1 1.0 V, IN2 1.15 V, SENSE 0.95 V, IN3 0.25 V, IN4 0.4 V, IN5 0.55 V and IN6 0.7 V, each
       through 10 kOhm
   * - tester load
     - 20 pF in parallel with 1 MOhm on PAD

Stimulus
--------

Each word is shifted in on five rising TCK edges, least significant bit first, and applied with UPDATE held high
for one or two TCK cycles. TCK then keeps running for the next word, so every word is read during the next
word's shift. A preload is a word whose switch state another word is applied from. At 10 MHz with one UPDATE
cycle the 25 preloads cover every switch state (Hi-Z, and observe, observe with the twin and force on each
channel), and a walk over the words applies every word at least once after each preload of its segment. The
other segments take fewer preloads to keep the transient near 2 ms. The 1 MHz preloads are observe words whose
pad is not read, so that the walk's returns to them cost no rest.

.. list-table::
   :header-rows: 1
   :widths: 15 20 35 30

   * - TCK
     - UPDATE cycles
     - Preloads (words)
     - Words applied
   * - 10 MHz
     - 1
     - 0, 8 to 31
     - 974
   * - 10 MHz
     - 2
     - 10, 0, 29, 17
     - 240
   * - 1 MHz
     - 1
     - 13
     - 63
   * - 1 MHz
     - 2
     - 26
     - 63

Every channel is observed in both modes, but the pad is read only where the channel lies in the observing
follower's range (0.8 to 1.2 V in mode 1, 0.2 to 0.8 V in mode 3). These are words 8 to 11 and 28 to 31. After
each of them, and after the last word, TCK is parked low for 1 us, the settling row's time, so that the pad is
read settled.

Checks
------

The traces of TCK, UPDATE, the thirteen switch lines, PAD and the eight channel nodes are written by wrdata and
checked in Tcl (package nouba::logic). A line is taken as high above half the supply. Every item below counts as
one failure, and ``failures`` is their sum.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - What counts
   * - exclusive_failures
     - each entry into a state with two SEL lines high, two of OBSERVE, OBSERVE_LOW and FORCE, FORCE with
       OUTPUT_SWITCH, or PULLDOWN with a SEL line or FORCE
   * - gap_failures
     - each line that rises after an applying edge and before the falling TCK edge that follows it, and each
       line that falls after an applying edge although the words before and after it both close that line
       (OUTPUT_SWITCH between modes 1 and 3, SEL in a mode change on one channel)
   * - late_failures
     - each line that rises more than 5 ns after that falling edge
   * - pad_failures
     - each read word whose pad differs from offset + gain x channel node by more than 1.5 mV, the model row's
       limit, 10 ns before the next applying edge, with the offset and gain of the observing follower
   * - hiz_failures
     - each word in mode 0 whose lines at that moment are not Hi-Z (every switch line low, PULLDOWN high)
   * - decode_failures
     - each other word whose lines at that moment differ from its decode

The bench stops with an error, and no figure, when ngspice fails, when the traces are garbled or cut short, or
when the applying edges in the traces do not match the stimulus within 5 ns.

Each model's parameters come from the model's own characterisation (::nouba::model::characterise with the
follower nmos or low), run in the bench's folder on the same netlist at tt. The bench stops when either
second-order fit does not hold there.

Note that the models drive OUT and do not sense the pad, so the pad check also holds the output switch's drop
into the 1 MOhm load. That drop reaches about 0.8 mV on IN2 at 1.15 V, where the switch's NMOS is weakest. In
the real followers the switch lies inside the loop.

Reset test
----------

bench/logic/reset_tb.sv starts with every input unknown, RST_N too, and scrambles TCK, TDI and UPDATE between 0,
1 and X every 5 ns. RST_N is then asserted and the outputs are sampled 40 times while the inputs keep changing.
The test then releases reset, applies observe on IN2 and observe with the twin on IN5, scrambles the inputs and
asserts reset again for 40 more samples, and takes a last sample with TCK and UPDATE parked high.
``reset_unknowns`` counts every sampled output that is unknown or not in the Hi-Z state (every SEL line,
OBSERVE, OBSERVE_LOW, OUTPUT_SWITCH and FORCE low, PULLDOWN high), and TDO when it is unknown.

Results
-------

From ``signoff sim`` of the logic bench at tt, with the mux, the twin and padsw on the schematic and the NMOS
follower's model fitted to the extracted core. The twin's response has no second-order fit (the fit's Q came
out at 0.005, below its range), so its model takes the shape at a Q of 0.01 with f0 set so that the -3 dB
point falls at the transistors' 3.37 MHz, and the bench prints a line that says so.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - failures (logic_bench)
     - 0
   * - reset_unknowns (logic_reset, 81 samples)
     - 0
   * - words applied, applying edges
     - 1340, 1643
   * - pad readings in mode 1, in mode 3
     - 180, 180
   * - worst pad error in mode 1, in mode 3
     - -0.79 mV, -0.05 mV
   * - smallest gap, applying edge to first closing line
     - 50.1 ns
   * - simulated time
     - 1.933 ms
   * - ngspice time of the register run
     - 283 s beside other runs

The smallest gap is half a 10 MHz period, as expected. At 1 MHz the lines close 500 ns after the applying edge.

Fault checks
------------

The first is the planted fault tests/faults/register_no_gap.patch, which signoff applies on every run. The
others were run once on a copy of the project outside the repository.

- Lines that close on the applying edge (``lines`` assigned from the decode alone, without the gap) give
  failures = 2696 in the signoff run of the extension (2687 with the first stand-in for the twin, of which 2349
  were gap failures and 338 exclusive failures).
- A register that opens every line for the gap, kept lines too, gives failures = 1480, all gap failures, each a
  line that opens at an applying edge whose words both close it.
- A register whose falling-edge toggle has no reset gives reset_unknowns = 3, PULLDOWN low in the first three
  samples after reset. Without reset on the applied word it gives 158.
