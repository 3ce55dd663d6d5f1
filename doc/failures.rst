Design failures
===============

Each note gives what failed, its cause and the fix. Figures name the run that showed them.

Register
--------

- **Keywords as port names.** The register's lines FORCE and PULLDOWN were first declared as ``force`` and
  ``pulldown``, which are Verilog keywords, and Icarus stopped with syntax errors. The ports are now
  ``force_path`` and ``bus_pulldown``; the analog nets keep the names FORCE and PULLDOWN.
- **d_cosim bit order.** The first include listed the register's vector nodes least significant bit first, and
  after reset the analog side showed SEL1 high and PULLDOWN low. d_cosim maps the first node of a vector to its
  most significant bit, so bench/ctrl.inc now lists the nodes from the top bit down.
- **Gap flag on two edges.** A single flop set by the rising applying edge and cleared by the next falling edge
  cannot be synthesised. The gap is now the exclusive-or of two toggles, one clocked on each TCK edge.

Plan figures
------------

- **Peaking at Q of 0.35.** The closed form of the follower's H(s) gives 0.71 dB of peaking at Q of 0.35, not
  the 0.6 dB that the budget carried. The 1 dB bound is still reached at Q of 0.43, so the target stands, with
  0.29 dB of margin instead of 0.4 dB.

Testbenches
-----------

- **Stimulus times rounded.** The first stimulus generator printed PWL times with four significant digits, so
  edges after 10 us collapsed onto each other and ngspice warned of non-increasing PWL points. Times are now
  printed in ns with three decimals.
- **IBIAS pin at 7.9 V during the supply ramp.** In the top testbench the 10 uA Norton source drove the IBIAS pin
  to 7.9 V while VDD was still below 1.1 V and the bias cascode was off. The whole-circuit transient then stopped
  at 605 ns with "timestep too small" at the pad. The same deck ran through once the register's d_cosim
  instance was taken out, and it also ran with the register once the pin was bounded. The fixture now carries
  the IBIAS pad's ESD diode to VDD, which a real pad has, and the transient runs through the ramp.

Core
----

- **Peaking from the input resonance.** The first cut (M1 = M11 nfet_01v8_lvt 80/4, Rz 5.4 kOhm, Cc 14.5 pF) gave
  3.78 dB of peaking into 2 pF and 1.69 dB into 20 pF in the ac testbench at tt, and 8.09 dB into 2 pF at ss_cold.
  BUS itself peaked by 4.75 dB at 18 MHz (tt, 2 pF), and with a 10 Ohm source in place of 10 kOhm the pad peaked
  by only 0.44 dB. The cause is the follower's input, whose negative input resistance above the loop's bandwidth
  rings with the 10 kOhm source, the mux and M1's 1.3 pF of gate. A shorter M1 (40/2) brought tt to 0.82 dB but
  left 4.1 dB into 2 pF at ss_cold and moved the ff_hot error to 4.59 mV. The fix is a 0.5 pF MIM shunt on BUS
  inside the follower, which with the source puts a pole near 25 MHz under the resonance, with M1 = M11 at 80/3,
  Rz of about 8.5 kOhm (L = 7) and Cc of 16.6 pF. The ac testbench now gives at most 0.77 dB (ff_hot, 20 pF) and the
  loop testbench at least 53.5 deg (ss_cold, 2 pF). The cost is bandwidth, 10.9 MHz into 20 pF at ff_hot.
- **gm1/gds1 below the plan.** M1 = M11 at L = 3 give gm1/gds1 of 181 at tt, not the 400 of the plan, because a
  longer M1 raises the input capacitance and the peaking. The dc testbench gives 1.47 mV at tt, -2.22 mV at
  ss_cold and 3.76 mV at ff_hot, so the error limit holds at every corner with 0.24 mV to spare at ff_hot.
- **M4 margin at ss_cold.** The dc testbench gives M4 118 mV beyond Vdsat at 0.8 V and ss_cold, short of the
  150 mV that the plan keeps. The residual after correction is 0.55 mV at ss_cold, inside its 1 mV limit, and the
  margin stays open for the next pass on the core.
- **Well diode and the operating point.** In the kit's combined models the p-well to deep n-well diode divides
  900e-12 Ohm of series resistance by the area in um2. With the real area the resistance falls below a
  picoohm and the dc testbench read -19 mV at tt, a false operating point. The first cut passed the area in m2,
  which kept the resistance sane but cut the junction capacitance to 1e-21 F. The diode now has a token area of
  1e-12 um2 (900 Ohm) and carries the bottom junction on its perimeter term. A token area of 1e-6 um2
  (0.9 mOhm) stopped the top transient at 285 ns with "timestep too small".
- **Sources live during the supply ramp.** With the channel sources at their final values from time zero, the
  mux back-drove BUS to 0.8 V while VDD was still near 0 V, node A sat 0.5 V above VDD and the p-well diode was
  forward biased. ngspice then crept on at picosecond steps near 295 ns and was stopped after 10 minutes. Every
  source of the top testbench now ramps with the supply, as the transceiver's own nodes do. With SENSE alone
  live from time zero the run still stalls, so a sense source applied before power stays on signoff/pending.

Core revision
-------------

- **M4's reference cannot sit at A.** At ff_hot NBIAS is 0.56 V while A at 1.0 V input is 0.50 V, so a cascoded
  diode at M4's density either puts its cascode in triode, as the first core did, or holds its drain lower. The
  first core's reference drain also rose with IBIAS while A fell, which gave 4.20 mV of error at ff_hot with 9 uA.
  NR is now held near 0.2 V at every corner by a wide weak-inversion cascode (MNRC 40/1 under MCD 2/2), so it moves
  15 mV for 20 % of IBIAS instead of 48 mV, and the remaining offset is set by MNG's width.
- **Error spread from M1's gds.** With NR low and MNG cascoded, the dc testbench read +0.25 mV at ss_cold and
  +8.0 mV at ff_hot, because M1's gds term reaches 3.4 mV at ff_hot (gm1/gds1 of 195, B minus VIN of 0.66 V). MNG's
  drain now sits on PBIAS, which follows B with supply and corner, so its gds raises I3 where M1's gds raises the
  error. Every corner and both IBIAS settings then stay within 2.04 mV, and the supply slope of the error went from
  +10 to about -3 mV/V.
- **Replica column at ss_cold and 1.62 V.** The replica column of MHR, M2R and MCR left VC at 45 mV, with MNVC
  15 mV inside triode. Running M2R and MCR at a quarter of their density raised D3R by 0.17 V at ff_hot and moved
  the error to -6 mV there. MCR and MPC are now lvt at L = 0.35 and four times wider at equal density, which leaves
  MNVC at least 82 mV beyond Vdsat.
- **Reserved channel codes.** The register raised OBSERVE with no channel selected, and the top testbench read
  630 nA into the pad at tt with channel 5 in observe mode. The decode now opens every switch and turns the
  pull-down on for codes 4 to 7, and the same window reads 30 nA.
- **Gate switches moved the bias lines.** The first core disabled the follower by switching the gates of M3 and M4,
  which dumped the charge of those gates onto PBIAS and IBIAS, and B floated while disabled. Hi-Z to observe then
  took 1132 ns at tt with 576 mV of overshoot (settle testbench, schematic). The gates now stay on their lines in
  every mode, ME3 and ME4 cut the drains, and MPB holds B at VDD, which gives 582 ns and no overshoot at tt.
- **M3's drain switch saturates at ss_cold.** At ss_cold and 1.62 V, B sits near 0.85 V, so the pfet drain switch
  ME3 has only about 1.1 V of gate drive and runs saturated with 0.22 to 0.28 V across it at 20, 40 and 80 um
  alike. M3 keeps about 0.4 V of margin there, and at ff_hot, where its margin is tight, ME3 drops 5.7 mV.
- **Peaking at ss_cold_low came from BUS.** With passives low at ss, 1.62 V and -40 C the pad peaked by 1.13 dB
  into 20 pF, while the transfer from BUS to the pad alone peaked by 0.47 dB and BUS itself by 1.04 dB near 8 MHz
  (ac testbench, schematic). M1's gate capacitance, seen through the follower's negative input conductance,
  resonates with the 10 kOhm source. The BUS shunt went from 0.5 to 0.8 pF and Cc from 16.6 to 14.5 pF, because
  raising Cc alone (24.9 pF and up) took settling past 1000 ns.
- **Falling steps settle last.** A falling 400 mV step slews at I4/CL while I3 charges Cc, so the pad undershoots
  by about 60 mV and then follows a tail near 200 ns at ss_cold (settle testbench). Settling grows with Cc
  (1377 ns at 24.9 pF) and with Rz, which bounds how far Cc can be raised for damping.
- **Two follower changes that were dropped.** A replica precharge of B (an lvt diode fed from NBIAS) cut Hi-Z to
  observe at ss_cold from 921 to 258 ns but slowed ff_hot from 547 to 716 ns and added 64 to 110 mV of overshoot.
  Doubling M11 with I4 at 180 uA raised the 20 pF peaking to 1.46 dB and cut the 2 pF phase margin to 45 deg.
- **The BUS shunt could not shrink.** The charge that a connection draws from the observed node rose from 1.22 to
  1.57 pC at tt (1.94 to 2.33 pC at ss_cold) with the larger shunt. A 0.4 pF shunt gave 1.0 to 1.8 dB of peaking
  into 2 pF and 36 to 56 deg of phase margin, so the 0.8 pF stays until BUS can rest nearer the input range.
- **Capacitance on B took the phase margin below 50 deg.** With the capacitance budget of the drawn core added
  (``loop_budget``, ss_cold, 2 pF, schematic) the loop read 46.7 deg, and 53.5 deg without the 100 fF on B: Rz of
  7.9 kOhm and B's own 0.3 pF or so make a pole near crossover. Rz alone at 6.8, 5.6 and 4.5 kOhm gave 52.9, 59.8
  and 67.3 deg but 0.98, 1.18 and 1.47 dB of peaking into 20 pF (ac, ff_hot and ss_cold_low), because the Rz Cc
  zero moved up. Rz of 6.8 kOhm with an eighth Cc plate keeps the zero, reads 53.1 deg and 0.85 dB, and costs the
  bandwidth stretch (10.03 to 9.33 MHz at ff_hot).
- **Overshoot read the start of a falling step.** The settle post-processing took the largest value in a window
  less its final value, which for a falling step is the starting level. Its first known-answer test caught it
  (0.4 V for a clean 1.2 to 0.8 V step). The reading now follows the step's direction.
- **Force to observe missed settling.** With the pad forced to 1.2 V and observe then applied on a 0.8 V
  channel, the pad took 967 ns at ss_cold and 1022 ns with IBIAS at 8 uA (settle testbench, schematic). MPB held
  B, and through Rz the plate of Cc, at VDD while disabled, so at enable M11 drained the pad until B came down and
  Cc then relaxed through Rz. MPB and a new MNB now park B at BR, the bias replica of B, and the same windows
  take 781 and 842 ns. Hi-Z to observe now overshoots by 66 to 92 mV, because M2 wakes at its operating point.
- **A pull-down on A slowed the enable.** Parking node A at VSS in Hi-Z (1/0.15 nfet on ENB) took settling to
  868 ns at ss_cold and 989 ns at ff_hot with 8 uA, and pad leakage to 63 nA, because A then has to climb to
  its operating level at enable. It was dropped, and A still floats in Hi-Z.
- **Residual at the sf corner.** At sf, 1.62 V and -40 C the error bent down by 0.9 mV between 1.1 and 1.2 V
  input, because M1 kept only 48 mV beyond Vdsat there (Vds1 of 148 mV). The residual after correction read
  0.995 mV on the schematic and 1.02 mV on the extracted core (correction testbench, crossing runs). Longer M1
  and M11 (4 um) made it worse (1.09 mV). MH at 96 um gave 0.80 mV but took the budget loop to 49.2 deg through
  S2's capacitance, so MH has eight fingers (64 um) and MHR 10.67 um to keep its density. The residual there is
  now 0.91 mV, and the stability row on the extracted core went from 55.2 to 53.2 deg.
- **Margins at the sf corner.** At sf, 1.62 V and -40 C, MNVC keeps 22 mV at 10 uA and -2 mV at 12 uA (margins
  testbench, crossing run). MCR at 48 and 64 um lowered its Vsg and gave MNVC 9 and 20 mV more there, but the
  ff_hot minimum fell from 58 to 45 and 35 mV, so MCR stays at 32 um. With the wider MH it keeps 27 and 2 mV.

Core layout
-----------

- **The input pair came out at half width.** The first pair script drew M1 and M11 at half their width,
  because the interleave took the finger count as the number of units. It now takes the fingers over the
  unit's fingers, and LVS compares the widths.
- **Guard ring contact of Rz.** The first contact to Rz's guard ring broke li spacing to the head contacts.
  The ring is now contacted by one mcon column on its left side, at the body's middle.
- **A second GDS write dropped the resistor's RPM layer.** Writing a group cell's GDS after the core's in the
  same Magic session lost the RPM layer of the poly resistor, and DRC then failed on the resistor. The script
  writes one GDS, which holds the core and every group as its own cell.
- **The MIM generator caps its plates at 30 um.** The kit's generator clips w and l to wmax and lmax, 30 um by
  default, so 32 um plates came out 30 um square until wmax and lmax are passed with the size.
- **Finger gate contacts were left apart.** The generator draws a contact on each finger's gate but does not
  join them, so every finger gets its own m1 stub up to its gate rail.
- **Group cells missing from the GDS.** Magic writes only the top cell and what is placed in it, so the groups
  were checked through a throwaway GDS until the core placed them.
- **NMOS cells reached 0.09 um below their origin.** The implant of a p-tap ring extends 0.09 um past what
  Magic shows, so the NMOS groups are inset by 0.215 um and their rails land on the GDS outline.
- **Short switches could not reach the rails.** Below 0.26 um of gate length the generator puts every other
  gate contact at the bottom, where it blocks the drain and source columns. ME3 and ME4 are drawn as
  single-finger devices in parallel.
- **No room beside a long gate's contact.** At L = 4 um a full-width gate contact left 0.05 um of m1 spacing to
  the column beside it, so M4's group draws its gate contacts at half width.
- **Replicas and dummies need their own diffusion.** M2R and MHR share no net with their partner's columns, and
  a dummy beside M2's S2 column would be a real device from S2 to VDD. They sit on their own diffusion, and M2's
  dummies are tied wholly to VDD. MNG's 9.95 um fingers also break M4's rows into pieces.
- **BUS over its capacitance budget.** The extraction puts 109 fF on BUS against a budget of 50 fF, because its
  m3 trunk runs the height of the core and the strap from the BUS shunt crosses the column of groups. The loop
  barely depends on BUS (46.7 deg with and without its budget before the fix of FR-6), and the rows hold on the
  extracted core.
- **The dc testbench could not run on the extraction.** Its saturation margins probed devices by their
  schematic names, which the extraction renumbers, so every dc run failed once the core had a layout. The
  margins moved to their own testbench, run on the schematic in the crossing runs.

BUS pull-down control
---------------------

- **Pull-down decoded in the mux.** In the plan the mux had only SEL[3:0], so its pull-down could only close when
  no SEL line was high. We ran that case on the top testbench at tt with the pull-down's gate driven by a NOR of
  the four SEL lines: while the forced channel moved from IN0 to IN1 with the tester driving 1.2 V, the tester
  delivered 53.3 uA through the pull-down during the 50 ns gap. With the seventh line PULLDOWN from the register
  it delivered 1.82 uA with the first-cut core and delivers 1.51 uA with the present one, of which about 1.2 uA
  is the tester's own 1 MOhm. The project row force_gap (at most 10 uA)
  keeps this case.
- **Known answer of the leak testbench.** With 10 MOhm in place of the IP the leak testbench reads 198 nA at
  ff_hot, the resistor's own current at 1.98 V, so the tester's 1 MOhm stays outside the ammeter.

Model and register checks
-------------------------

- **Pad read before it had settled.** With the model fitted at tt in place of fixed typical values, the logic bench
  counted 48 pad failures at tt (worst 1.56 mV against the model's 1.5 mV). At 10 MHz the pad was read 550 ns
  after an observe word closed, and after Hi-Z the fitted response (f0 4.15 MHz, Q 0.26, extracted core at tt)
  still carries a slow tail of about 8 % of the step with a 140 ns time constant. The fixed values (f0 8 MHz,
  Q 0.8) had hidden it. TCK now rests 1 us, the settling row's time, after each observe word, and the worst
  reading is -0.79 mV, which is the output switch's drop into the 1 MOhm load.
- **Model bench crashed on a clipping core.** With M2 as a standard-Vt device the model bench stopped at
  ss_cold in two ways. The transistors' small-signal response was nearly first order (Q of 0.04 against the fit's
  range of 0.1 to 10), and the fitted line (offset 493 mV, gain 0.43) lay outside the model's parameter ranges,
  so ngspice refused the model card. signoff counts a crash as no catch, so the planted fault went uncaught.
  A response that the second-order shape cannot follow is now a result: the static fit and the DC comparison
  still run, and the project row model_dynamics fails. The model's ranges now take an offset of up to 1 V and a
  gain up to 2, and the fault fails the model row at tt (14.4 mV) and at ss_cold (44.4 mV).
- **Phase in the model fit.** A fit of f0 and Q to the complex response gave the model 1.16 dB of peaking
  against the transistors' 0.40 dB at tt, because the transistors lag by more phase than the two-parameter shape
  allows. The fit takes the magnitude alone, down to -3 dB.
- **Fanout count in the flow check.** OpenSTA crashed while counting fanout violations, because the kit's
  Liberty sets no fanout limit. The flow bench counts slew and capacitance violations only.


Eight inputs and the twin
-------------------------

- **PAD coupled to BUS through the disabled follower.** With the follower disabled, node A floats and PAD
  reached BUS through M11's gate, A and M1's gate: 243 to 298 fF in an AC run of the schematic core with EN
  low and BUS and PAD at 0.2 to 0.8 V, against the 200 fF budget (tt to ff_hot). Tying A to OUT while disabled
  made it 503 fF, because M1's depletion capacitance then sat from OUT to BUS, and A cannot be parked at VSS
  because M11 would pull OUT down under the twin. M1's gate now sits behind an lvt transmission gate closed by
  EN and is parked at VSS while disabled. The coupling testbench reads under 1 fF on the extracted core.
- **BUS shunt ahead of the input switch.** With XCIN left on BUS, the switch's resistance sat between the shunt
  and M1's gate, and the phase margin into 2 pF at ss_cold fell from 60.1 to 55.2 deg (loop, schematic). XCIN
  moved to the gate side, which gives 60.6 deg with lower peaking and the same settling.
- **Bandwidth stretch lost to the switch.** With the shunt behind the switch, the bandwidth into 20 pF at ff_hot
  fell from 9.28 to 8.78 MHz (ac, extracted core). An 8 um or 32 um p-side switch gave 9.18 and 8.91 MHz against
  9.10 MHz on the schematic, so the 16 um switch was kept and the stretch row stays on signoff/pending.
- **BUS trunk beside OUT.** Drawn between the OUT and PAD trunks, BUS picked up 2.0 fF of coupling at tt in the
  extraction, 1.5 fF of it from OUT. BUS now runs between the VDD and VSS trunks, 0.47 fF.
- **M1P in triode at the bottom of the range.** With M2P at 0.1 uA per square, BP sat at 0.36 V at ff_hot and
  M1P ran out of drain voltage at 0.2 V input (+10 mV of error). M2P is short and very wide, at about 0.002 uA
  per square, so that BP sits near 0.2 to 0.26 V.
- **Peaking from a long M2P.** A long, low-density M2P put 6.5 pF of gate on BP, shorted out Rz and peaked by
  5 to 6 dB. M2P at L = 0.15 um has an fT of 80 to 160 MHz.
- **Error slope at ff_hot.** M1P's gds and M2P's drain sensitivity moved BP by 70 mV over the range, pushed M3P
  to its knee and gave -5.4 mV at 0.8 V. L1 is 2.75 um, M4P at 0.55 um lets gds4 cancel gds1, and M3P runs at
  0.5 uA per square. A cascode on M2P removed the drift but cut the 2 pF phase margin to 26 deg, and a fixed sink
  on OUT slowed the rising slew, so neither was kept.
- **The twin's input rang with the source.** BUS rang with the 10 kOhm source and M1P's gate and added 0.3 to
  0.5 dB of peaking. A 10 kOhm and 2 pF snubber on M1P's gate damps it.
- **Slow settling with Cc to VSS.** I3 discharged Cc during a rising slew, which gave overshoot and a slow
  doublet tail, 1.3 to 1.8 us. Cc is split between AP and VSS, I11 is 6 I1 and I4 is 90 uA.
- **Offset of the twin's mirror.** MP3S had 30 um2 of gate and the offset sigma at 0.5 V was 1.44 mV. A 20 uA
  reference brings it to about 1.0 to 1.2 mV.
- **Cascode of the twin's bias in triode.** MPC3 with its gate on BR sat 50 mV into triode at ff_hot. It is now
  a diode at M1P's density.
- **Leakage into BUS through the twin's input switch.** An lvt p-side switch with M1P's gate parked at VDD leaked
  1 uA into BUS at ff_hot and coupled 236 fF, and a standard-Vt one still leaked 63 nA. The switch is an nfet
  alone and the gate is parked at NBIAS.
- **Charge dumped at enable.** With M1P's gate parked at VDD, 3.5 pC went into BUS at enable, and a change from
  mode 1 to mode 3 overshot by 164 mV at ss_cold. Parking the gate at NBIAS, in the range, removed it.
- **The disabled twin loaded OUT.** M2P's drain junction, about 1 pF, sat on OUT and took the follower's 20 pF
  peaking at ss_cold_low from 0.75 to 1.63 dB. A switch on M2P's drain side takes it off OUT.
- **Pad droop at the change from mode 1 to mode 3.** With only the drain switch, M2P's drain jumped at enable and
  kicked BP through M2P's gate-drain capacitance, and the pad drooped by 0.39 V (986 ns to settle at ff_hot and
  8 uA). M2P now has switches on both sides, M1P a drain switch, and BP is parked at VSS while disabled.
- **AP floated to VDD.** In Hi-Z at ff_hot the disabled twin's AP rose to VDD, and at enable BUS was pulled to
  -0.5 V. MPA parks AP at its replica APR while disabled.
- **The twin's model left a tail.** The twin's response has no second-order fit, and the logic testbench first
  gave its model the shape at a Q of 0.1 with f0 at the transistors' -3 dB point. The shape's slow pole and
  its zero then left about 1 % of each step as a 5 us tail, and the logic testbench counted 77 pad failures, the
  pad 2 to 4 mV below the model's value 1 us after a 0.4 V step (tt). At a Q of 0.01 the tail is about 0.01 %.
- **Patches that stopped applying.** The p-well fault's label line names M1's gate rail, which became G1, and a
  longer comment beside the register's gap line broke the no-gap patch's context. Both patches were refreshed
  with what they change kept exactly. In a copied tree under a worktree, ``git apply`` applied nothing without a
  word, so patched copies are made with ``patch -p1``.
- **The twin's model missed its row at ss_cold.** With a least-squares line, the model_low testbench read
  1.503 mV at ss_cold and ss_cold_low against 1.5 mV, because the twin's transfer bends at 0.8 V, where M4P runs
  out of headroom (1.50 mV of curvature there, 0.95 mV at 0.2 V). The model's static line is now the one with
  the smallest worst-case miss, which the row judges, and the same corners read 0.87 mV.


Second cut of the twin
----------------------

- **The pad in Hi-Z carried M11P's gate.** The pad_cap testbench read 34.3 pF at tt and 35.1 pF at ss_cold
  with the tester's load removed, against 2 pF, and the disabled twin added 10.9 pF to PAD in mode 1. M11P's
  gate now takes PAD through a sense switch of its own (MSN, MSP), closed only in mode 3 and parked at NBIAS
  while open. With the pad on its gate removed the pad reads about 1 pF in Hi-Z, and the twin adds 0.03 pF in
  mode 1 (twin's own AC decks, schematic).
- **M11P stayed on while its gate was parked.** With G11P at NBIAS and AP at APR, M11P sits at its working
  Vsg while disabled. Returning its drain to D2 instead charged D2 to AP, and at enable BP fell from 0.375 to
  0 V through M2P's gate-drain capacitance (tt). A drain switch MD now disconnects M11P from OUT.
- **Leakage of the sense switch.** An lvt p side at L = 0.35 um leaked 3.1 uA into PAD at ff_hot, a standard one
  at L = 0.15 um 332 nA. The p side is a standard pfet at L = 0.35 um, 17 nA in a deck of the switch alone.
- **The input snubber returned to AP.** The 2 pF snubber to VSS on M1P's gate swung with the input and drew
  1.37 pC on a channel change in mode 3 (charge, tt). Returned to AP at 10 kOhm it left 0.78 dB of peaking at
  ss_cold_low into 20 pF, because the old snubber had hidden the loop's own peaking by filtering the input. At
  40 kOhm a rising step at ss_cold with IBIAS 8 uA took 1029 ns, and at 20 kOhm settle_low at ff_hot with 8 uA
  read 1074 ns. The snubber is gone. Without it no corner peaks, and the 0.3 to 0.7 V change at ff_hot with
  8 uA settles in 789 ns.
- **Phase margin without the snubber.** loop_low at ss_cold into 20 pF fell to 47.9 deg. Rz at L = 1 um brings
  it to 52.4 deg.
- **BP parked at VSS.** The twin overshot by 284 mV at 0.2 V and 230 mV at 0.8 V after Hi-Z (settle_low, tt).
  BP is parked at BR, the replica of M2P, which gives 131 mV and 11 mV.
- **Overshoot at 0.2 V, still open.** After the change above the pad still overshoots by 145 to 160 mV when
  the twin wakes at 0.2 V from Hi-Z and by 131 to 142 mV from mode 1 (settle_low, every corner), against an aim
  of 50 mV. Three terms add up. M1P's gate, parked at NBIAS, dumps its charge onto BUS at wake, and BUS and the
  observed pin jump from 0.2 to 0.42 V at tt before the charge returns through the 10 kOhm. M11P's gate, also
  parked at NBIAS, shares its charge with the pad. AP falls by about 0.38 V and pulls NZ and BP down through the
  four Cc plates on AP. Runs with ideal parks that follow BUS, made only to find the cause, brought the
  overshoot to 2 to 50 mV, but with BUS held at VSS in Hi-Z they slowed the wake at 0.8 V to 915 to 1026 ns at
  ff_hot. Parks made of transistors that follow BUS (a replica follower of M1P's density for AP, a matched
  diode for GP and G11P, a replica of M2P for BP) are the route and are not built.
- **Droop at the change from mode 1 to mode 3 at 0.8 V.** The pad falls by 238 mV at ff_hot, because BR lies
  64 mV above BP's working level at 0.8 V while M2P runs in weak inversion, and GP and G11P are parked below the
  input. Settling holds.
- **The top and bottom of the twin at the mismatched corners (TR-1, TR-2).** With the new sizes the twin reads
  6.46 mV at 0.8 V at sf, 1.62 V, -40 C (3.59 mV at 8 uA, 10.88 mV at 12 uA, dc_low) and a residual of 1.56 mV
  at fs, 1.62 V, -40 C (correction_low), both crossing runs on the schematic. Four attempts on TR-1 and two on
  TR-2 were run on scratch copies of dc_low and correction_low, none adopted. The first three TR-1 attempts
  still had a 20 kOhm snubber from M1P's gate to AP.

  ==================================================== ======== =========== ==================================
  Attempt                                              sf error fs residual Cost
  ==================================================== ======== =========== ==================================
  M1P, M11P and MPC3 twice as wide                     1.62 mV  -2.06 mV    1.53 dB peaking, 1037 ns settling
  ME4 four times, M4P, M4R and MP3S twice as wide      4.68 mV  -1.65 mV    none
  the above with M1P, M11P and MPC3 1.25 times as wide 3.07 mV  -1.76 mV    0.88 dB peaking
  the above with M1P, M11P and MPC3 twice as wide      1.91 mV  -2.14 mV    1.68 dB peaking, 50.4 deg, 1161 ns
  M2P and M2PR twice as wide                           6.49 mV  -1.13 mV    982 ns settling
  M1P, M11P, MPC3 twice and M2P three times as wide    1.35 mV  -1.11 mV    1.80 dB peaking, 1316 ns settling
  ==================================================== ======== =========== ==================================

  A wider input pair moves the top up but bends the bottom at fs, and a wider M2P lowers BP but costs settling.
  Both rows stay on signoff/pending with their best figures.

- **The twin's settling at ff, 1.62 V, 105 C.** With IBIAS 8 uA the crossing run of settle_low read 1081 ns
  after Hi-Z to mode 3 at 0.8 V and 1029 ns after a change from mode 1 to mode 3 at 0.8 V, against 1000 ns,
  where the first cut read 868 ns without the Hi-Z window at 0.8 V. The slow windows are all rising changes
  (0.3 to 0.7 V steps read 947 and 999 ns), and the cause is not analysed yet. The case is on signoff/pending.

Parks of the NMOS follower and BUS
----------------------------------

- **The input shunt returned to A lost its damping.** With XCIN from G1 to A in place of VSS (0.8 pF), the ac
  testbench read 2.40 dB into 2 pF at ff_hot and 4.27 dB into 2 pF at ss_cold_low, and the loop testbench
  33.9 deg at ss_cold into 2 pF (extracted core). A capacitor to a node that follows the input adds to Cgs1 and
  damps nothing. Splitting the shunt between VSS and A (1.69 dB), a shunt to a node held by 2 pF and fed from A
  through 20 to 45 kOhm (1.13 to 2.33 dB) and a gate resistor of 4.5 to 11 kOhm without a shunt (2.2 to 4.0 dB)
  all peaked too much (scratch ac runs, schematic, ss_cold_low 20 pF or ff_hot 2 pF). The shunt stays to VSS at
  0.7 pF, the smallest that kept the 20 pF peaking under 1 dB (0.5 pF gave 1.11 dB and 0.6 pF 0.97 dB at
  ss_cold_low). With BUS, about 1.1 pF still swings with the follower's input, over the 0.8 pF aim, and the
  channel change from 0.8 to 1.2 V draws 0.47 pC at ss_cold (charge, extracted core).
- **A floated far from its working level.** With G1 parked at VCN and A left floating, A sat at 0.64 to 1.01 V,
  because M1 and M11 in deep subthreshold pull it up to a few tens of mV below their gates, while its working
  level is the input less 0.56 V (tt). Hi-Z to mode 1 at 1.2 V drew 1.04 pC and mode 3 to 1 at 1.2 V 1.12 pC
  (schematic, tt). A keeper from NBIAS on A, behind a series switch, holds A near its working level while the
  follower is disabled. At 8 uA, Hi-Z to mode 1 at 1.2 V still drew 0.509 pC at ff_hot, and the keeper is 12 uA.
- **M11 held A in mode 3.** With M11's gate on PAD, a pad at 1.0 or 1.2 V in mode 3 took the keeper's current
  through M11 from OUT and held A at PAD - Vgs11, so mode 3 to 1 at 1.2 V drew 0.81 pC (schematic, tt). With
  A held, M11's gate on PAD would also put about 2 pF of inverted channel on the pad in Hi-Z: the pad_cap
  testbench read 2.08 pF at tt and 2.16 pF at ff_hot with M11's gate on PAD (schematic core). M11's gate
  therefore senses PAD through a switch of its own (MSN11, MSP11), closed only in mode 1, like the twin's M11P.
- **M11 conducted into OUT while the twin observed.** With G11 parked at VCN, M11 carried half the keeper's
  current from OUT in mode 3, and settling_low read 1191 ns at ss_cold with IBIAS 8 uA. Parked at A, M11 turned
  on backwards whenever the twin drove OUT more than a threshold below A, and the disabled follower fed 25 uA
  into the pad at 0.2 V at ff_hot, which the pad_cap testbench caught as a load that is not a capacitance. G11
  is parked at VSS by an nfet alone.
- **The park at the bottom of the range.** VCN at 0.82 to 0.89 V left the charge lopsided, 0.63 pC for Hi-Z to
  mode 1 at 1.2 V and 0.11 pC at 0.8 V (extracted core, tt). MCD at W/L 0.4 puts VCN at about 1.0 to 1.05 V,
  the middle of the range. NR rises with it, and MNRC keeps 55 mV beyond Vdsat at ff_hot against 230 mV before
  (margins, schematic). The error moved by less than 0.03 mV at every corner and IBIAS.
- **An n switch alone could not park G1 at 1.0 V.** At ss_cold and 1.62 V the lvt nfet park left G1 at 1.22 to
  1.33 V after a change out of mode 1 at 1.2 V, and Hi-Z to mode 1 at 0.8 V then drew -0.33 pC. The G1 park
  is a transmission gate of L = 1 um lvt devices.
- **The sense switch leaked from the pad.** An lvt p side at L = 0.35 um leaked 3.05 uA at ff_hot with a Hi-Z
  pad near VDD. At L = 1 um (W = 32 um, n side W = 12 um) the leak testbench reads 119 nA with G11 parked at A
  (extracted core), 127 nA with G11 at VSS.
- **The sense switch took phase margin.** The switch's resistance with M11's gate is a pole inside the loop. At
  W = 8 and 24 um it took the 2 pF phase margin at ss_cold from 61.1 to 53.7 deg. At W = 12 and 32 um the loop
  testbench read 55.7 deg with the twin's first cut.
- **The twin's gate had hidden the light-load margin.** Once M11P's gate left the pad, the NMOS follower into
  2 pF at ss_cold read 39.8 deg (loop, extracted core), against 55.7 deg with the twin's first cut, whose
  disabled M11P had put up to 10.9 pF beside the 2 pF load (pad_cap, tt). Capacitance on OUT made it worse (33.8 deg with 1 pF),
  an R-C snubber on PAD behind a switch leaked 0.43 to 1.9 uA at ff_hot, and Rz alone traded the 2 pF margin
  against the 20 pF peaking (L = 5 gave 54.8 deg and 1.16 dB, schematic). Rz at L = 4.5 um with Cc raised from
  eight to ten plates gives 53.8 deg at ss_cold into 2 pF and 0.91 dB of 20 pF peaking at ff_hot (extracted
  core), and settling at ss_cold with IBIAS 8 uA rose from 875 to 917 ns. The core grows to about 53,100 um2.
- **The keeper loads BR.** The keeper's current flows through M1 from B, which is parked at BR, so BR sits
  60 mV low at ss_cold and 78 mV low at ff_hot while the follower is disabled (schematic). PBIAS does not move.
- **The keeper's drop to the tap ring.** The first row of small n devices put MK last. Its gates drop to their
  rail in the gap to the right of the last segment, which at the end of the row lies on the tap ring, and LVS
  found IBIAS shorted to VSS. MK sits inside the row now.
- **The mux symbol was not found.** xschem looks for symbols on its library path only, so the hand-drawn mux
  first netlisted its eight channels as missing. The Makefile puts xschem/ on XSCHEM_USER_LIBRARY_PATH.
- **DRC on the G1 trunk.** Once the row of small p devices grew, the via3 of the input shunt's G1 strap landed
  0.5 um from the via2 of its G1 stub, and their m3 pads left a notch under 0.3 um (m3.2). The shunt sits 3 um
  higher.


Testbenches of the second cut
-----------------------------

- **The pad read through its own resistance.** The pad_cap testbench first read the admittance at 1 kHz and
  required 10 kHz to agree within 2 %. With the pad at VDD, the Hi-Z pad reads 1.09 pF at 10 Hz, 0.34 pF at
  1 kHz and 0.27 pF at 10 kHz (tt, extracted core), because part of it lies behind a high resistance, and the
  check stopped the run. The testbench reads 10 Hz and 20 Hz, where what lies behind a resistance counts too.
- **A window too short.** At ff_hot with IBIAS 8 uA, the channel change in mode 3 from 0.2 to 0.8 V still moved
  IN2 by 0.53 mV in the last 300 ns of its 1.4 us window, and the charge post stopped. The windows are 1.7 us.
- **Charge depends on history.** After a Hi-Z with the pad held at VDD instead of 0 V, the first cut's mode 3 to
  1 change at 1.0 V drew 2.56 pC against 1.94 pC (tt), because a floating node keeps the level that it took in
  Hi-Z. The charge testbench runs every change out of Hi-Z with the pad held at 0 V and again at VDD.
- **The pad's reading stopped when cold.** At fs, 1.62 V, -40 C the pad_cap testbench's own check stopped the
  run, because with the pad at 1.6 and 1.62 V the readings at 10 Hz and 20 Hz disagree by more than 2 % (0.284
  against 0.273 pF and 0.516 against 0.371 pF): when cold, a leakage corner lies below 20 Hz. Every reading is
  far below 2 pF. A sweep to lower frequencies that reports the largest value is the fix, not built yet.


Response from a low-impedance source
------------------------------------

- **The testbenches drove every channel through 10 kOhm.** The ac testbench drove SENSE through the fixture's
  10 kOhm at 1.0 V only, and the loop testbench opened the follower at M2's gate only, which leaves the path
  through M11's gates closed. The 10 kOhm source and the 0.7 pF input shunt make a pole near 14 MHz, under the
  follower's own peak near 30 MHz, so the peaking row never saw the follower. From a 50 Ohm source the second
  cut peaked by 1.54 dB into 2 pF at tt (0.8 V), 2.66 dB at ss_cold and 2.30 dB at ss_cold_low (1.0 V), and
  opened at the input of M11's sense switch its loop kept 38.3 deg at ss_cold into 2 pF (ac and loop with
  their new cases, extracted core). The ac testbench now drives SENSE from 50 Ohm and 10 kOhm at 0.8, 1.0 and
  1.2 V, and the loop testbench opens the loop at both points at the same levels.
- **Two switches inside the loop.** Scratch copies of the ac and loop decks at ss_cold with the sense switch
  and the output switch replaced by 1 Ohm gave 67.1 deg and at most 0.15 dB (38.3 deg and 2.66 dB with the
  switches). At 1.0 V and 1.62 V both sides of each switch were nearly off: the n sides have 0.62 V of gate
  drive, MSP11 carried body effect from its n-well at VDD, and MPO had L = 4 um. MSP11 now sits in an n-well
  of its own on PAD, MPO is L = 1 um and W = 200 um, and MNO is W = 120 um. MPO's off current goes only into
  OUT, which floats in Hi-Z, so the leak testbench still reads 127 nA at ff_hot. A wider MSP11 was not taken:
  twice its width leaked 237 nA.
- **The direct path's zero.** At tt the switches were not the cause: with both of them ideal the pad still
  peaked by 1.38 dB at 0.8 V from 50 Ohm with 60 deg of margin. The direct path through M1 and M11 gives the
  closed loop a zero near its poles, and only the source resistance put a pole under it. RIN, a 5 kOhm poly
  resistor of Rz's length, now sits between the input switch and G1, so the shunt's pole no longer depends on
  what drives the node.
- **Attempts not taken**, each in scratch copies of the decks on the extracted core:

  ============================================== ================================================================
  Attempt                                        Result
  ============================================== ================================================================
  Cc of 14 to 22 plates with Rz at L 2 to 3.5 um peaking met from 18 plates, but settling 1042 to 1238 ns at
                                                 ss_cold with 8 uA, because the tail after each step follows
                                                 Cc (Rz + 1/gm2)
  an R-C branch from B to VDD (2 to 8 kOhm,      1.24 to 1.68 dB into 20 pF at ss_cold_low
  0.5 to 2 pF)
  50 to 100 fF from B to OUT                     worse, 3.72 and 4.61 dB at ss_cold
  0.3 and 0.6 pF across the sense switch         1.1 and 2.3 deg more margin
  MPO's n-well on PAD and MNO's p-well on OUT    peaking and margin met, but in Hi-Z MPO's accumulated gate put
                                                 3.71 pF on a pad at 0.2 V (pad_cap, tt), the floating p-well
                                                 stopped the pad_cap reading at ff_hot, and settling_low read
                                                 1006 ns at ff_hot with 8 uA
  the input switch as the resistor (MSN          met at the four corners, but its resistance follows the corner:
  W 0.42 um, MSP W 2 um)                         2.33 dB at ff, 1.98 V, -40 C, and the 20 pF bandwidth from
                                                 10 kOhm fell to 4.5 MHz at ss_cold
  ============================================== ================================================================

- **The cost.** The 20 pF bandwidth from 10 kOhm falls to 6.99 MHz at ss_cold (7.76 MHz worst before); from
  50 Ohm it is 9.72 MHz at ff_hot. In Hi-Z MSP11's gate lies over a well on PAD, which puts 0.15 to 0.25 pF
  more on the pad below 1.0 V (0.44 to 0.59 pF now, pad_cap), and the disabled follower adds 0.48 pF to the
  pad in mode 3 (0.22 pF before). The core grows to 55,206 um2 with the resistor, MSP11's well and four Cc
  plates a row.
