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
     - ``top``: the last update with TCK parked low reaches the pad (error_worst 1.34 mV at tt). Crossing run
       settle_slow at 1 MHz: 1208 ns from the applying edge at tt, 1251 ns at ss_cold (signoff/pending).
       ``logic`` runs every word at 1 MHz too, gap 500 ns
   * - DR-11
     - Removing the gap in a zero-delay bench swaps lines in one step, so the fault goes unseen; one flop per line
       could close two switches at power-up.
     - medium
     - Lines decoded from the applied word, the held lines and a gap flag; RST_N held low without a tester.
     - ``logic``: failures 0 at tt over 803 words from 9 preloads, at 10 MHz and 1 MHz, UPDATE held one and two
       cycles; smallest gap 50.1 ns. Planted fault tests/faults/register_no_gap.patch (lines straight from the
       decode) fails logic_bench with 1155 failures (signoff run). ``logic`` reset test: reset_unknowns 0
   * - DR-12
     - A fault on M11's length cannot fail the model row, and a schematic-only patch misses a drawn core.
     - medium
     - Core faults patch the schematic and the layout script; the model fault is M2 as standard Vt.
     - Planted faults in signoff/nouba.toml: m2_standard_vt (schematic and layout script) moves the fitted offset
       at tt from -4.8 to +20.3 mV and fails the model row (14.4 mV at tt, 44.4 mV at ss_cold);
       padsw_pmos_polarity fails the error row (-180.6 mV); the p-well tapped to VSS fails LVS in
       signoff/core.toml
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

Review of the first landed circuit
----------------------------------

The first landed circuit met every row at tt, ss_cold and ff_hot, and its review then ran cases outside those
corners. Each finding was fixed at its cause. The figures below are from the revised schematic as it now stands,
``signoff sim signoff/nouba.toml`` with ``--schematic`` over the four corners of the project's configuration and
IBIAS of 8 and 12 uA, without the p-well junction that only the extraction carries, and from the benches named
in each row. The crossing runs are in doc/crossings.rst, and the figures of
the drawn core are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FR-1
     - Hi-Z to observe took 1.12 to 1.3 us and overshot to 1.75 V; B floated while disabled, and the enable
       switches dumped the gate charge of M4 and M3 onto IBIAS and PBIAS.
     - high
     - The bias gates stay on their lines in every mode. ME3 and ME4 cut the drains of M3 and M4, MH cuts M2,
       and MPB with MNB park B at BR, the bias replica of B, while disabled (RR-1).
     - ``settle`` has a Hi-Z to observe window applied by the register from Hi-Z, inside the settling row:
       hiz_settle_ns 656 at tt, 628 at ss_cold, 670 at ff_hot, 530 at ss_cold_low; hiz_overshoot_mv 48, 64,
       68 and 88
   * - FR-2
     - Connecting a channel from Hi-Z draws 1.1 to 2.3 pC from the observed node.
     - medium
     - Not reduced. The BUS shunt had to grow from 0.5 to 0.8 pF for FR-4, and a 0.4 pF shunt gave 1.0 to 1.8 dB
       of peaking into 2 pF. The charge goes into the datasheet.
     - ``top`` prints the charge of each connection: charge_0_pc 1.28 and the connection after a parked TCK
       1.75 pC at tt; worst 1.80 pC at ss_cold, 1.71 pC at ff_hot
   * - FR-3
     - A reserved channel code in observe or force raised OBSERVE or FORCE with no channel selected.
     - medium
     - Codes 4 to 7 open every switch and turn the pull-down on, as Hi-Z does.
     - ``top`` applies channel 5 in observe mode: reserved_pad_na 25.1 at tt, 25.9 at ss_cold, 21.9 at ff_hot.
       ``logic`` applies every reserved code from every switch state: hiz_failures 0 at tt
   * - FR-4
     - Peaking of 1.17 to 1.19 dB at ss, 1.62 V, -40 C, passives low, into 20 pF.
     - high
     - Fourth corner ss_cold_low in signoff/nouba.toml; BUS shunt 0.8 pF, Cc eight 2.07 pF plates, Rz 6.8 kOhm
       at tt.
     - ``ac``: peaking 0.82 dB worst (ff_hot, 20 pF), 0.75 dB at ss_cold_low. ``loop``: 60.1 deg worst
       (ss_cold, 2 pF)
   * - FR-5
     - Error 4.20 mV at ff_hot with IBIAS 10 % low; the mirror reference drains did not follow A and B.
     - high
     - M4's reference NR held near 0.2 V by a weak-inversion cascode, MNG's drain on PBIAS so its gds follows B,
       a replica column for M3's reference at B. The fixture takes IBIAS as a parameter.
     - project rows error_ibias and settling_ibias at 8 and 12 uA at every corner: 2.03 mV (ff_hot, 8 uA) and
       835 ns (ss_cold, 8 uA)
   * - FR-6
     - Phase margin at ss_cold, 2 pF, falls about 6 deg per 100 fF on B.
     - medium
     - Rz from 7.9 to 6.8 kOhm, which moves the pole of Rz with B's capacitance up, and an eighth Cc plate to
       keep the Rz Cc zero. The capacitance budget below is added in ``loop_budget``.
     - ``loop_budget`` (crossing run, schematic): 51.3 deg at ss_cold, 2 pF, 1.0 V with the budget. ``loop`` on
       the extracted core, stability row: 53.2 deg at ss_cold, 2 pF
   * - FR-7
     - The replica column did not fit at ss_cold and 1.62 V; MNRC in triode at ff_hot.
     - low
     - MCR and MPC lvt at L = 0.35, MNRC a weak-inversion cascode under MCD.
     - ``margins`` (split from ``dc``, because its device probes need the schematic) prints the saturation
       margin of every device at 0.8 and 1.2 V; MHR is a triode header by design. bias_margin_min_mv is at
       least 57 mV over the four corners, ss and ff at the other supply, and IBIAS of 8 to 12 uA (crossing
       runs). The sf corner misses it (RR-2)
   * - FR-8
     - Settling of 852 ns at ss_cold from the Rz Cc doublet tail.
     - low
     - Rz Cc of 6.8 kOhm by 16.6 pF, and B parked at BR while disabled. The 700 ns aim is not reached.
     - ``settle`` with the Hi-Z and force windows at every corner: 774 ns at ss_cold, 727 ns at tt, 670 ns at
       ff_hot, 585 ns at ss_cold_low

Fresh review of the revised core
--------------------------------

A reviewer who had not seen the design was given the specification, the revised netlists, benches and their
figures, and worked cases through them at the worst corners with the kit's sf and fs corners added. The figures
in the failing-case column are the reviewer's, on the schematic before RR-1 was fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR-1
     - Force with the pad at 1.2 V, then observe on a 0.8 V channel: 975 ns at ss_cold and 1032 ns with 8 uA.
       MPB parked B, and through Rz Cc's plate, at VDD, so at enable M11 drained the pad until B came down and
       Cc then relaxed through Rz.
     - high
     - MPB and a new MNB park B at BR, the bias replica of B, while disabled.
     - ``settle`` has a force to observe window: settling 774 ns at ss_cold and 835 ns with 8 uA (967 and
       1022 ns before the fix)
   * - RR-2
     - At sf, 1.62 V, -40 C, MNVC keeps 22 mV at 10 uA and -2 mV at 12 uA, and M1 34 mV at 1.2 V input.
     - medium
     - M1's small margin bent the transfer near 1.2 V, and the residual after correction read 1.02 mV on the
       extracted core. MH went from six to eight fingers and MHR to 10.67 um, which lowers the header's drop,
       and the residual now reads 0.91 mV there. MNVC is not fixed: MCR at 48 and 64 um raised its margin at sf
       by 9 and 20 mV but took the ff_hot minimum to 45 and 35 mV. It keeps 27 mV at 10 uA and 2 mV at 12 uA,
       and is listed on signoff/pending.
     - ``margins``, ``correction``, ``dc`` and ``settle`` at sf_cold_lv and fs_cold_lv (crossing runs, extracted
       core but for margins)
   * - RR-3
     - Error of -3.44 mV at ss, 1.98 V, -40 C, 12 uA; about 6 mV/V of supply slope.
     - medium
     - Not changed. The error stays within the specification's 4 mV with 0.56 mV to spare, and the case stays a
       crossing run.
     - ``dc`` at ss_hv (crossing run)
   * - RR-4
     - The break-before-make gap is half a TCK period, so settling from the applying edge passes 1 us with TCK
       at 1 MHz; TCK parked high after UPDATE keeps the gap open.
     - medium
     - Not changed in the register; settling counts from the closing edge in the datasheet, and TCK must
       return low after UPDATE. Listed on signoff/pending.
     - ``settle_slow`` (crossing run, extracted core): 1208 ns at tt and 1251 ns at ss_cold from the applying
       edge
   * - RR-5
     - Node A and OUT float in Hi-Z and force and follow the pad through M11's gate; two of the reviewer's
       transients that started in Hi-Z from ngspice's operating point stalled at fs and sf.
     - medium
     - Not fixed. A 1/0.15 pull-down on A gated by ENB took settling to 868 ns at ss_cold and 989 ns at
       ff_hot with 8 uA, and leakage to 63 nA. Listed on signoff/pending.
     - ``top`` starts from a supply ramp and keeps A below VDD at every corner
   * - RR-6
     - With the capacitance budget and a 0.5 pF load the phase margin falls to 48 deg.
     - note
     - None; the rows hold at 2 and 20 pF. The minimum load goes into the datasheet.
     - ``loop`` on the extracted core: 53.2 deg at ss_cold, 2 pF
   * - RR-7
     - Peaking passes 1 dB above 20 pF (1.6 dB at 50 pF).
     - note
     - None; the maximum pad load goes into the datasheet.
     - ``ac`` at 20 pF, every corner
   * - RR-8
     - No sf or fs corner and no stretch row in the record.
     - note
     - sf_cold_lv and fs_cold_lv are crossing corners; the stretch rows are printed by every signoff run.
     - doc/crossings.rst
   * - RR-9
     - The p-well diode XD1 carries no bottom area.
     - note
     - The kit's diode divides its series resistance by the area, so the bottom junction rode on the perimeter
       term. XD1 has left the schematic, and the drawn core's extraction carries the well as 122 fF from A to
       VDD.
     - ``signoff extract signoff/core.toml core`` and the LVS of the drawn core

Capacitance budget of the drawn core
------------------------------------

Before the core was drawn we budgeted the capacitance that its wiring and wells add beyond the schematic's
junction and gate terms. ``loop_budget`` adds it to the schematic on the four nodes, and the run at ss_cold,
2 pF and 1.0 V must keep 50 deg.

.. list-table::
   :header-rows: 1

   * - Node
     - Budget
     - Where it comes from
   * - B
     - 100 fF
     - M1's drain rail, Rz's head, ME3's and MPB's drains and M2's gate rail, spread over three groups
   * - A
     - 270 fF
     - the pair's source rail and ME4's drain (150 fF), and the p-well to deep n-well junction (120 fF), which
       the extraction carries and the schematic no longer does
   * - OUT
     - 100 fF
     - M11's and M2's drains and the run to the output switch
   * - BUS
     - 50 fF
     - M1's gate rail and the BUS shunt's top plate

With the budget the loop keeps 51.3 deg at ss_cold into 2 pF (``loop_budget``, schematic, crossing run). B
costs the most: without its 100 fF the same run read 59.2 deg before B was parked at BR.

The drawn core's extraction (``signoff extract signoff/core.toml core``, Magic, capacitance to every net summed
per node) against that budget:

.. list-table::
   :header-rows: 1

   * - Node
     - Budget
     - Extracted
   * - B
     - 100 fF
     - 88.6 fF
   * - A
     - 270 fF
     - 220 fF, of which 122 fF is the p-well to deep n-well area
   * - OUT
     - 100 fF
     - 44.4 fF
   * - BUS
     - 50 fF
     - 110 fF

BUS came out at twice its budget, because its m3 trunk runs the height of the core and its m4 strap from the
BUS shunt crosses the column of groups. B, the node that costs phase margin, stays under its budget, and the
stability row on the extracted core reads 53.2 deg at ss_cold into 2 pF (``loop``, signoff run of
signoff/nouba.toml), against 60.1 deg on the schematic.

Review of the extension plan
----------------------------

The plan for eight inputs and the PMOS-input twin was reviewed before the twin was designed, working cases by
reading and one sweep of the built follower below its range at 1.62 V and -40 C. Each finding below changed the
plan. The figures in the last column come from the signoff run of the extension (extracted NMOS core; twin, mux
and pad switches schematic) unless the cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - XR-1
     - At 1.62 V and -40 C the follower's error passes -4 mV at 0.73 V at ss and fs and at 0.68 V at sf, while
       a twin at ordinary density tops out near 0.75 V at ss and 0.65 V at sf, so the two ranges overlap by
       22 mV or not at all.
     - high
     - M1P and M11P at 0.13 uA per square, so the twin's top sits near 0.83 V at ss and 0.78 V at sf. The
       twin's rows hold from 0.2 to 0.8 V at the four corners of the configuration, and a project row holds
       the overlap to 50 mV.
     - ``dc_low``: -2.28 mV worst (ff_hot), -2.68 mV at IBIAS 8 uA. ``range``: overlap 106 mV at ss_cold and
       ss_cold_low, 292 mV at tt, 332 mV at ff_hot, 73 mV at ss_cold with IBIAS 12 uA (row overlap_ibias).
       Crossing runs at sf, fs, ss 1.98 V and ff 1.62 V in doc/crossings.rst
   * - XR-2
     - Correcting the twin at 0.2 V and 0.8 V puts the upper point outside its range at ss_cold, and a point
       with 4 mV of error leaves 3.3 mV at 0.7 V.
     - high
     - The twin's two points are 0.2 V and 0.7 V and its residual is read at 0.3 V and 0.6 V, as the datasheet's
       procedure gives.
     - ``correction_low``: residual 0.74 mV worst (ff_hot). At fs, 1.62 V, -40 C the twin's design runs read 1.47 to
       1.63 mV, a miss after three recorded attempts (signoff/pending, fs_cold_residual_low)
   * - XR-3
     - With the twin disabled by letting AP follow BUS, M11P's gate couples PAD back to BUS by about 2 pF, and
       with the 10 kOhm source the follower then peaks by 1.3 to 2.5 dB. The disabled follower does the same
       through M11, A and M1 (243 to 298 fF in an AC run of the schematic core).
     - high
     - Each follower takes BUS through its own switch and parks its input gate while disabled: M1's gate at
       VSS behind an lvt transmission gate, M1P's gate at NBIAS behind an lvt nfet, with AP parked at its
       replica APR. loop_budget carries 0.2 pF from PAD to BUS.
     - ``coupling``: 0.51 fF through the disabled follower (extracted core, ff_hot) and 0.0013 fF through the
       disabled twin, rows follower_coupling and twin_coupling. ``ac`` and ``loop`` run with the twin present:
       0.78 dB and 64.5 deg worst. ``ac_low`` and ``loop_low`` with the follower present: 0.00 dB and 54.1 deg
   * - XR-4
     - A first-release program that parks the pad in mode 3 now enables the twin, and with PAD swept to 0 V
       about 120 uA flows out of PAD.
     - medium
     - Mode 0 is the only Hi-Z code, and the README and the datasheet say so.
     - ``leak`` parks in mode 0: 53.8 nA at ff_hot. The logic bench checks the decode table over all 32 words
       (0 failures), and the reset test checks that reset gives mode 0's lines (0 unknown outputs)

Fresh review of the twin and the new register
---------------------------------------------

Before the twin is drawn, a reviewer who had not seen the design was given the specification, the extension
section of the plan, and the twin's netlists, benches and figures. It worked cases through the schematic twin
and the new register at the worst corners with its own runs (signoff sim of the project's benches and its own
decks, at tt, ss_cold, ff_hot, ss_cold_low and at sf, fs, ff 1.62 V, ss 1.98 V and tt at 1.62 V, -40 C). TR-3
was fixed in this work. The others are not fixed yet, because each needs a change to the twin or the register
and a new pass of every row, and each stays on signoff/pending under the key named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - TR-1
     - sf, 1.62 V, -40 C: M4P leaves saturation at 0.805 V (0.791 V at 12 uA) and the twin's error at 0.8 V is
       6.49 mV (10.9 mV at 12 uA). Vsg1P is 0.749 V there against the plan's 0.73 V.
     - high
     - Not fixed. Four recorded attempts on the second cut (wider input pair, wider M4P and its switch) reached
       1.62 mV at sf but bent the bottom at fs to -2.06 mV or cost peaking and settling (doc/failures.rst,
       "Second cut of the twin"). The overlap with the follower still holds there.
     - ``dc_low`` and ``range`` in the crossing runs (twin_sf). Pending: sf_cold_error_low
   * - TR-2
     - fs, 1.62 V, -40 C: BP sits at 0.53 V and M1P keeps 154 mV of Vsd at 0.2 V, so the error bends to +3.6 mV
       at the lower correction point and the residual at 0.3 V is -1.57 mV (-1.65 at 12 uA).
     - high
     - Not fixed after three recorded attempts on M2P's and M1P's densities and L1 and two more on the second cut
       (a wider M2P reached -1.11 mV at the cost of settling). The correction points stay at 0.2 and 0.7 V.
     - ``correction_low`` in the crossing runs (twin_fs). Pending: fs_cold_residual_low
   * - TR-3
     - The residual_low row had only a max and read a signed residual, so a negative residual beyond -1 mV
       could pass, and signoff called the fs crossing "not measured".
     - low
     - The correction post script prints the magnitude of the worse residual.
     - ``correction_low``: 0.74 mV at ff_hot in the CI run, where the signed figure had shown -0.50 mV at tt
   * - TR-4
     - A change from mode 3 to mode 1 at 0.8 V: node A of the follower sits at 0.98 V and G1 at VSS, and when
       the follower wakes A falls to 0.08 V, BUS to -0.23 V and IN3 to -0.15 V at ss_cold, drawing about 2.1 pC
       from the node (1.5 pC at tt).
     - medium
     - Fixed in the second cut. G1 is parked at VCN (1.0 to 1.05 V), a 12 uA keeper holds A near its working
       level while the follower is disabled, and M11's gate senses PAD through a switch closed only in mode 1.
     - ``charge`` at every corner and at IBIAS 8 and 12 uA: mode 3 to 1 draws at most -0.195 pC at 0.8 V,
       0.165 pC at 1.0 V and 0.331 pC at 1.2 V (row connect_charge)
   * - TR-5
     - The twin wakes with BP at VSS, so the pad overshoots by 175 to 226 mV on a change from mode 1 to mode 3 at
       0.8 V and by up to 243 mV from Hi-Z, and settling keeps 6 to 9 % margin (943 ns at fs cold, 8 uA).
     - medium
     - Improved, not at the aim. BP is parked at BR, and the input snubber is gone. The pad still overshoots by
       150 to 164 mV when the twin wakes at 0.2 V from Hi-Z, because M1P's gate dumps its NBIAS park onto BUS and
       AP drags BP down through Cc.
     - ``settle_low`` windows into mode 3 at 0.2 V and 0.8 V from Hi-Z and from mode 1, overshoot and excursion
       printed. Pending: twin_hiz_overshoot
   * - TR-6
     - The disabled twin hangs 26 to 31 pF on PAD in Hi-Z through M11P's gate (0.4 to 1.0 pF without it), and
       5 to 9 pF in mode 1. A Hi-Z pad rises to 0.46 V on a 1 us power-up at ss_cold, the top testbench's Hi-Z
       pad current reads about 400 nA of discharge, and the follower loses bandwidth and settling margin.
     - medium
     - Fixed in the second cut. M11P's gate senses PAD through a switch of its own, closed only in mode 3 and
       parked at NBIAS while open, with a drain switch that takes M11P off OUT.
     - ``pad_cap``: the pad in Hi-Z at most 1.09 pF (row pad_cap_hiz), the disabled twin adds at most 0.12 pF in
       mode 1. ``top``: hiz_leak_na 13.4 nA at tt. ``settle``: 886 ns at ss_cold with 8 uA
   * - TR-7
     - TCK parked high after an update from mode 1 to mode 3 leaves the output switch closed with both followers
       off for as long as TCK stays high; over 10 us the pad drifts by up to 62 mV.
     - low
     - Not fixed. The datasheet says TCK must be parked low; opening the output switch during a gap in which the
       follower changes, or a fixed-length gap, is the aim.
     - The reviewer's Icarus and gap decks. Pending: gap_tck_high

Held up in the same runs: the twin's bias starts from 10 ns, 1 us and 100 us supply ramps at ss_cold and ff_hot
with RST_N low and reaches its currents within 0.5 us; supply current is 127 uA in Hi-Z and force, 249 uA in
mode 1 and 218 uA in mode 3 at tt (255 and 227 uA at ff_hot); DC pad leakage 53.8 nA at ff_hot; coupling from
PAD to BUS at most 0.51 fF; the twin never peaks and keeps at least 54.1 deg; offset sigma 1.30 mV; 400 mV steps
at the ends of the twin's range settle within 812 ns; the whole circuit works at sf and fs cold (worst 3.28 mV);
the overlap is at least 73 mV at every corner of the configuration.

TR-4 and TR-6 were fixed by the second cut of the twin and the parks below. TR-1, TR-2, TR-5 and TR-7 stay on
signoff/pending.

Review of the twin's first cut
------------------------------

The twin's first cut met every row at the four corners but made Nouba invasive, which no row caught: the pad
in Hi-Z carried M11P's gate, and every connection drew its charge from the observed node. The review set a
budget for each, with a project row, and the second cut was built to them. The figures in the last column come
from single-bench runs (``signoff sim``) of the second cut at tt, ss_cold, ff_hot and ss_cold_low, with IBIAS
at 8, 10 and 12 uA where the row has them, on the extracted NMOS core and the schematic twin, mux and pad
switches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - TC-1
     - Hi-Z, tester load removed: the pad measures 29 to 32 pF at 0.2 V because M11P's 4,505 um2 gate sits on
       PAD, and in mode 1 the disabled twin adds 5 to 9 pF, which cost the follower its settling margin.
     - high
     - M11P's gate senses PAD through a switch of its own (MSN, MSP), closed only in mode 3 and parked at NBIAS
       while open, and a drain switch MD takes M11P off OUT. The follower's M11 got a sense switch too
       (MSN11, MSP11, closed only in mode 1), which the plan did not have: with A held near its working level
       while disabled, M11's gate on PAD put 2.08 pF (tt) and 2.16 pF (ff_hot) on the pad in Hi-Z. The sense
       switch's pole, and the twin's gate gone from the pad, left 39.8 deg at ss_cold into 2 pF, so Rz is
       shorter and Cc has ten plates.
     - ``pad_cap`` (row pad_cap_hiz): at most 1.36 pF over 0 V to VDD (ff_hot, pad at 1.8 V, read at 10 Hz),
       0.44 to 0.59 pF at 0.2 to 1.0 V. The disabled twin adds at most 0.12 pF in mode 1 and the disabled
       follower 0.48 pF in mode 3. ``settle``: 877 ns worst (ss_cold, 8 uA). ``loop``: 50.9 deg (ss_cold, 2 pF,
       opened at the sense input). ``leak``: 127 nA (ff_hot)
   * - TC-2
     - Hi-Z to mode 1 at 1.2 V draws 1.8 pC at tt and 2.3 pC at ss_cold, and mode 3 to 1 draws up to 2.6 pC,
       because M1's gate is parked at VSS and BUS is pulled to VSS in Hi-Z.
     - high
     - G1 is parked at VCN, which MCD now sets at 1.0 to 1.05 V, through an L = 1 um transmission gate. A 12 uA
       keeper behind a series switch holds A near its working level while the follower is disabled. BUS is
       parked at the IBIAS pin (0.56 to 0.67 V) in Hi-Z. M1P's gate stays parked at NBIAS.
     - ``charge`` (rows connect_charge and connect_charge_ibias): 0.478 pC worst (ss_cold, 12 uA), every
       transition named in the row within 0.5 pC at every corner. Planted fault g1_park_vss (M1's gate parked at
       VSS again) reads 1.80 pC at ss_cold
   * - TC-3
     - A channel change in mode 3 from 0.2 to 0.8 V draws 1.34 pC at tt and 1.49 pC at ss_cold, because the
       twin's 2 pF snubber to VSS swings with the input (0.42 pC for the follower from its 0.8 pF shunt).
     - high
     - The twin's snubber is gone; without it no corner peaks, and Rz of the twin is shorter. The follower's
       shunt could not be returned to A without 2.4 to 4.3 dB of peaking and stays to VSS at 0.7 pF, so about
       1.1 pF with BUS swings with the follower's input, over the 0.8 pF aim.
     - ``charge``: the twin's channel changes draw at most 0.135 pC, the follower's 0.478 pC (ss_cold, 12 uA).
       ``ac_low``: 0.15 dB worst. ``ac``: 0.88 dB worst (ff_hot, 20 pF, 10 kOhm). Pending:
       follower_swing_capacitance
   * - TC-4
     - Into mode 3 at 0.2 V the pad overshoots by 355 mV (tt) and 374 mV (ss_cold), because the twin wakes with
       BP at VSS, and parking BP at BR alone does not cure it.
     - medium
     - BP is parked at BR. Not at the aim: the pad still overshoots by 150 to 164 mV from Hi-Z at 0.2 V. M1P's
       gate dumps its park onto BUS at wake, M11P's gate shares its park with the pad, and AP drags BP through
       Cc. Ideal parks that follow BUS, run only to find the cause, reached 2 to 50 mV but slowed the wake at
       0.8 V past 1 us at ff_hot.
     - ``settle_low``: from Hi-Z 150 to 164 mV at 0.2 V and 10 to 61 mV at 0.8 V; from mode 1 at most 17 mV of
       overshoot at 0.2 V (excursion 58 to 136 mV) and 5 to 17 mV at 0.8 V except 234 mV of droop at ff_hot.
       Pending: twin_hiz_overshoot
   * - TC-5
     - A smaller M11P that keeps the pad under 2 pF (215 um2) leaves I4P near 7.5 uA and a 400 mV rising step
       slews for about 1.07 us into 20 pF.
     - medium
     - The option was dropped and the sense switch taken instead.
     - ``pad_cap`` and ``settle_low`` together: 1.36 pF (ff_hot) and 856 ns (ss_cold_low, 8 uA) worst. The crossing run at
       ff, 1.62 V, 105 C with 8 uA reads 1081 ns (pending: twin_ff_lv_settling)
   * - TC-6
     - At fs, 105 C the twin misses error_low at 0.2 V; at 0.8 V, slow and cold, it peaks over 1 dB.
     - medium
     - Conditions stated with the range.
     - ``dc_low`` at fs, 1.62 V, 105 C (scratch run): 15.8 mV

Response from a low-impedance source
------------------------------------

The peaking and stability rows had been read with every channel behind 10 kOhm and the loop opened at M2's
gate alone. The figures come from single-bench runs at the four corners on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LZ-1
     - From 50 Ohm, 2.66 dB into 2 pF and 38.3 deg at the sense input (ss_cold).
     - high
     - MSP11's well on PAD, shorter MPO, wider MNO, 5 kOhm RIN before G1.
     - ``ac`` 0.88 dB, ``loop`` 50.9 deg
