Design review
=============

The plan was reviewed before any design work, working concrete cases by hand calculation, and a second review
of the plan added SR-1. Every finding below changed the design. The last column names the testbench and the
figure that covers each case, measured on the schematic at tt and, where the whole signoff run covers it, at
ss_cold and ff_hot. Cases that need a run outside CI or a part not built yet say so and stay on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - At ff_hot into 20 pF the follower was given the folded follower's w0 and Q. In the shifted loop M1 and M11
       act in series (geff = gm1/2) and the closed loop has a zero at Q w0, so Q of 0.7 peaks by 2.1 dB while the
       phase margin still reads 66 deg.
     - high
     - Loop written with geff and the zero, Q targeted at 0.35, Rz in series with Cc, phase margin target 75 deg.
     - ``ac``: peaking 0.02 dB into 2 pF and 0.58 dB into 20 pF at tt, at most 0.77 dB over the three corners.
       ``loop``: 69.2 deg into 2 pF and 70.9 deg into 20 pF at tt, 53.5 deg at ss_cold into 2 pF. The plan's
       75 deg target is reached only at ff_hot into 20 pF
   * - DR-2
     - Without Rz, Q of 0.43 at ff_hot needs about 160 pF of Cc and settling takes about 1.05 us.
     - high
     - Rz with gm2 Rz of about 3 keeps Cc near 11 pF.
     - ``settle``: 783 ns at tt, 852 ns at ss_cold, 657 ns at ff_hot, worst of both directions and the channel
       changes
   * - DR-3
     - At ff_hot Vsg2 is only 0.25 to 0.3 V, so M3 and a cascode cannot both saturate.
     - high
     - M3 is one long device; its mirror reference sits at M3's drain voltage from a replica of M2.
     - ``dc`` margins beyond Vdsat: M3 405 mV at tt and 159 mV at ff_hot (0.8 V input), M2 at least 284 mV at
       every corner
   * - DR-4
     - At ss_cold and 1.62 V a transmission gate from OUT to PAD is nearly off, and a switch sized for leakage
       puts its load-current drop into the error.
     - high
     - M11's gate senses the pad side of the output switch, so the switch's drop lies inside the loop.
     - ``dc``: error 1.47 mV at tt and -2.22 mV at ss_cold. ``correction``: residual 0.37 mV at tt and 0.55 mV at
       ss_cold. ``leak``: 21.6 nA at ff_hot
   * - DR-5
     - In Hi-Z at ff_hot a disabled lvt M2 feeds about 1 uA into OUT, so the off switch sees the full supply.
     - high
     - A standard-Vt header cuts M2 off, M3 and M4 are off, and BUS is pulled low in Hi-Z.
     - ``leak``: 21.6 nA at ff_hot with the real disabled core. ``top``: 36 nA into the pad in Hi-Z at tt
   * - DR-6
     - Standard-Vt mux gates are both off from 0.85 to 1.2 V at ss_cold and 1.62 V.
     - medium
     - lvt transmission gates in the mux.
     - ``settle``: 852 ns at ss_cold through the lvt gates, both directions
   * - DR-7
     - The difference of Vds1 and Vds11 moves about 0.8 V across corners; at gm1/gds1 of 250 the error reaches
       4.6 mV at ff_hot.
     - medium
     - Long L1 = L11 for gm1/gds1 of at least 400 at every corner.
     - ``dc``: 1.47 mV at tt, -2.22 mV at ss_cold, 3.76 mV at ff_hot, with gm1/gds1 of 181 at tt (L = 3 was
       kept shorter for the input resonance, see doc/failures.rst). The supply crossings are not run yet
   * - DR-8
     - Mirrors of 20 um2 give an offset sigma of about 2.6 mV.
     - medium
     - M3 and its reference pfet_01v8 of about 200 um2 a side, the M4 mirror nfet_01v8 of about 60 um2.
     - ``offset``: sigma 1.21 mV over 50 fixed seeds at tt
   * - DR-9
     - With the tester's 1 MOhm on PAD, the sweep source's current includes 1.98 uA of resistor current.
     - medium
     - The ammeter sits in series with the IP's PAD pin alone, with the tester load outside it.
     - ``leak``: 21.6 nA at ff_hot. A run with 10 MOhm in place of the IP read 198 nA, the resistor's own current
   * - DR-10
     - With TCK parked after UPDATE the closing edge never comes; at 1 MHz a one-period gap uses the whole 1 us.
     - medium
     - Switches close on the falling TCK edge half a period after the applying edge.
     - ``top``: the last update with TCK parked low reaches the pad (error_worst 1.34 mV at tt). The 1 MHz
       crossing run is not run yet
   * - DR-11
     - Removing the gap in a zero-delay bench swaps lines in one step, so the fault goes unseen; one flop per line
       could close two switches at power-up.
     - medium
     - Lines decoded from the applied word, the held lines and a gap flag; RST_N held low without a tester.
     - logic bench and its planted fault, not built yet (signoff/pending)
   * - DR-12
     - A fault on M11's length cannot fail the model row, and a schematic-only patch misses a drawn core.
     - medium
     - Core faults patch the schematic and the layout script; the model fault is M2 as standard Vt.
     - planted faults, not built yet (signoff/pending)
   * - DR-13
     - M4 at Vdsat + 50 mV at ss_cold and 0.8 V loses 1.4 % of I4 and leaves a residual near 1.07 mV.
     - low
     - M4 keeps 150 mV of margin at 0.8 V and ss_cold.
     - ``dc``: M4 118 mV beyond Vdsat at 0.8 V and ss_cold, short of the 150 mV target and still open.
       ``correction``: residual 0.55 mV at ss_cold
   * - DR-14
     - Bridges driving 1.8 V at ss_cold overdrive the switch gates and hide DR-4 and DR-6.
     - low
     - The register's bridges drive at {vdd}.
     - ``top`` and ``settle`` through bench/ctrl.inc at every corner: function -1.67 mV at ss_cold, settling
       852 ns at ss_cold
   * - DR-15
     - The 10 MHz stretch needs gm1 near 2.2 mS without Rz, and the top bench needs about 12 us.
     - low
     - Rz lifts w0; ``top`` runs 20.8 us.
     - ``ac``: 12.8 MHz into 20 pF at tt and 10.9 MHz at ff_hot (stretch). ``top`` runs 20.8 us
   * - SR-1
     - The mux took only SEL[3:0], so its pull-down could act only when no SEL was high. Forcing IN0 and then
       applying force on IN1 shorts the driven pad to VSS during the gap, and every observe channel change drags
       BUS to VSS.
     - high
     - A seventh line, PULLDOWN, runs from the register to the mux. It is decoded from the applied word, raised
       only when the word selects neither a channel nor FORCE, and sequenced break-before-make with the others.
     - ``top``: force on IN0 and then on IN1 with the tester driving, force_gap 1.51 uA at tt and at most
       1.93 uA over the corners, a row of the project's own configuration (at most 10 uA)
