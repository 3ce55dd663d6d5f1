Logic bench
===========

The ``logic`` bench of signoff/nouba.toml checks the test-control register together with the switches that it
drives. The register's RTL runs in Icarus through d_cosim, with the bridges and pin resistances of
bench/ctrl.inc and bench/register.inc. The mux and the pad switches are transistors from the cell netlists that
signoff hands to the bench, and the Verilog-A buffer model stands in for the core. The same command then runs
the reset test in Icarus. Both rows sit at tt, because the register is logic and has no corners of its own.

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
     - transistor netlists of the cells, with the wire loads of the top netlist on BUS, OUT and PAD
   * - core
     - nouba_buffer model with IN on BUS, OUT on the core's OUT node and EN on OBSERVE
   * - channels
     - IN0 0.85 V, IN1 1.0 V, IN2 1.15 V and SENSE 0.95 V, each through 10 kOhm
   * - tester load
     - 20 pF in parallel with 1 MOhm on PAD

Stimulus
--------

Each word is shifted in on five rising TCK edges, least significant bit first, and applied with UPDATE held high
for one or two TCK cycles. TCK then keeps running for the next word, so every word is read during the next
word's shift. A preload is a word whose switch state another word is applied from. The nine preloads cover every
switch state (Hi-Z, observe on each channel, force on each channel), and a walk over the words applies every
word at least once after each preload of its segment. We keep fewer preloads at 1 MHz and with two UPDATE cycles
to hold the transient near 1.25 ms.

.. list-table::
   :header-rows: 1
   :widths: 15 20 35 30

   * - TCK
     - UPDATE cycles
     - Preloads (words)
     - Words applied
   * - 10 MHz
     - 1
     - 0, 8 to 11, 16 to 19
     - 494
   * - 10 MHz
     - 2
     - 10, 0, 17
     - 183
   * - 1 MHz
     - 1
     - 9
     - 63
   * - 1 MHz
     - 2
     - 18
     - 63

After every word that observes a channel, and after the last word, TCK is parked low for 1 us, the settling
row's time, so that the pad is read settled.

Checks
------

The traces of TCK, UPDATE, the seven switch lines, PAD and the four channel nodes are written by wrdata and
checked in Tcl (package nouba::logic). A line is taken as high above half the supply. Every item below counts as
one failure, and ``failures`` is their sum.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - What counts
   * - exclusive_failures
     - each entry into a state with two of SEL0 to SEL3 high, OBSERVE with FORCE, or PULLDOWN with a channel or
       FORCE
   * - gap_failures
     - each line that rises after an applying edge and before the falling TCK edge that follows it
   * - late_failures
     - each line that rises more than 5 ns after that falling edge
   * - pad_failures
     - each observe word on channels 0 to 3 whose pad differs from offset + gain x channel node by more than
       1.5 mV, the model row's limit, 10 ns before the next applying edge
   * - hiz_failures
     - each word in mode 0 or 3, or with channel 4 to 7, whose lines at that moment are not Hi-Z (every switch
       line low, PULLDOWN high)
   * - decode_failures
     - each other word whose lines at that moment differ from its decode

The bench stops with an error, and no figure, when ngspice fails, when the traces are garbled or cut short, or
when the applying edges in the traces do not match the stimulus within 5 ns.

The model's parameters come from the model's own characterisation (::nouba::model::characterise), run in the
bench's folder on the same netlist at tt. In the signoff run that is the extracted core, which gave an offset of
-4.8 mV, a gain of 1.00497, 19.1 Ohm, f0 of 4.15 MHz and Q of 0.26. The bench stops when the second-order fit
does not hold there.

Note that the model drives OUT and does not sense the pad, so the pad check also holds the output switch's drop
into the 1 MOhm load. That drop reaches about 0.9 mV on IN2 at 1.15 V, where the switch's NMOS is weakest. In
the real core the switch lies inside the loop.

Reset test
----------

bench/logic/reset_tb.sv starts with every input unknown, RST_N too, and scrambles TCK, TDI and UPDATE between 0,
1 and X every 5 ns. RST_N is then asserted and the outputs are sampled 40 times while the inputs keep changing.
The test then releases reset, applies observe on IN2, scrambles the inputs and asserts reset again for 40 more
samples, and takes a last sample with TCK and UPDATE parked high. ``reset_unknowns`` counts every sampled output
that is unknown or not in the Hi-Z state (every SEL line, OBSERVE and FORCE low, PULLDOWN high), and TDO when it
is unknown.

Results
-------

From the signoff run of signoff/nouba.toml (mux and padsw on the schematic, the model fitted to the extracted
core at tt):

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
     - 803, 1049
   * - pad readings in observe
     - 208
   * - worst pad error
     - -0.79 mV
   * - smallest gap, applying edge to first closing line
     - 50.1 ns
   * - simulated time
     - 1.452 ms
   * - ngspice time of the register run
     - 142 s

The smallest gap is half a 10 MHz period, as expected. At 1 MHz the lines close 500 ns after the applying edge.

Fault checks
------------

The first is the planted fault tests/faults/register_no_gap.patch, which signoff applies on every run. The
second was run once on a copy of the project outside the repository.

- Lines that close on the applying edge (``lines`` assigned from the decode alone, without the gap) give
  failures = 1155 in the signoff run's fault check. Before the 1 us rest after observe words the same copy gave
  1294, of which 1038 were gap failures and 256 exclusive failures.
- A register whose falling-edge toggle has no reset gives reset_unknowns = 5, with PULLDOWN low after reset.
  Without reset on the applied word it gives 363.
