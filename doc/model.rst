Behavioural model
=================

model/buffer.va (module ``nouba_buffer``) models the buffer in observe mode from BUS to the test pad. It is a
static line, the follower's second-order response H(s) = (1 + s/(Q w0)) / (1 + s/(Q w0) + s^2/w0^2) and a
Thevenin output that opens when EN is low. ``make model`` compiles it with OpenVAF to build/buffer.osdi.

+--------+-----------+-------------------------------------------+
| Port   | Direction | Notes                                     |
+========+===========+===========================================+
| VDD    | supply    | sets the enable threshold at VDD/2        |
+--------+-----------+-------------------------------------------+
| VSS    | supply    | reference of every voltage in the model   |
+--------+-----------+-------------------------------------------+
| IN     | input     | BUS, draws no current                     |
+--------+-----------+-------------------------------------------+
| OUT    | output    | the test pad                              |
+--------+-----------+-------------------------------------------+
| EN     | input     | OBSERVE                                   |
+--------+-----------+-------------------------------------------+

+-----------+------+------------------------------------------------------+
| Parameter | Unit | Meaning                                              |
+===========+======+======================================================+
| offset    | V    | output of the unloaded source at zero input          |
+-----------+------+------------------------------------------------------+
| gain      |      | slope of the unloaded source                         |
+-----------+------+------------------------------------------------------+
| rout      | Ohm  | output resistance seen at the pad                    |
+-----------+------+------------------------------------------------------+
| f0        | Hz   | natural frequency of H(s)                            |
+-----------+------+------------------------------------------------------+
| q         |      | quality factor of H(s), which also places its zero   |
+-----------+------+------------------------------------------------------+

Characterisation
----------------

The model bench (``model`` in signoff/nouba.toml, tcl/model.tcl) runs at every corner. It simulates the whole
top through signoff's header and cell netlist, with SENSE selected in observe mode and the tester's 20 pF and
1 MOhm on the pad. One ngspice deck holds three analyses:

- a DC sweep of the sense source from 0.8 V to 1.2 V in 10 mV steps, read at BUS and at the pad;
- a DC load step at the pad from -10 uA to 10 uA in 2 uA steps, with the input at 1.0 V;
- an AC analysis from 1 kHz to 1 GHz of the pad voltage over the BUS voltage.

The fits are in the measurement package and the model package (tcl/model):

- rout is the slope of the load step, less the 1 MOhm that sits in parallel with it;
- offset and gain are the least-squares line of pad against BUS, scaled up by the divider that rout forms
  with the 1 MOhm, so that the model reads the same line across the same load;
- f0 and Q are fitted to the magnitude of the response down to -3 dB, after the pole of rout into 20 pF is
  divided out, because the model adds that pole again.

Only the magnitude is fitted. The transistors lag by more phase than the two-parameter shape allows, and a
fit to magnitude and phase down to -10 dB gave 1.16 dB of peaking against the transistors' 0.40 dB at tt. At Q
near 0.25 the zero nearly cancels the lower pole, so f0 and Q trade against each other in the fit, and the
figures to compare are the peaking and bandwidth in the results below.

The bench then writes the parameters as a model card, runs the compiled model with them over the same three
inputs, and prints the largest DC difference as ``dc_error_mv``. It also fits the model's own results again,
which must return the same parameters, and prints the peaking and bandwidth of both responses. Any failed
simulation or an error in an ngspice log fails the bench.

A response that the second-order shape cannot follow is a result, not a failure of the bench. When the fit
finds no f0 and Q in its range, the bench still compares the static line with the DC transfer and prints
``dynamics_fitted = 0``, and the project row model_dynamics (at least 1) fails. A fit that leaves more than
0.02 Np rms also prints 0. A core whose M2 is a standard-Vt device clips at ss_cold and answers this way.

Another bench can characterise at its own corner with the same procedure:

.. code-block:: tcl

   lappend auto_path tcl
   package require nouba::model
   set parameters [::nouba::model::characterise $folder]
   ::nouba::model::write_parameters [file join $folder parameters.inc] $parameters

``characterise`` reads SIGNOFF_HEADER and SIGNOFF_NETLIST unless they are given as arguments, works in the
folder, and returns a dict of offset, gain, rout, f0 and q. ``compare`` also reads SIGNOFF_VDD.

Results
-------

Each column is one ``signoff sim signoff/nouba.toml model --corner C`` on the extracted core, with the mux
and the pad switches as schematics. The bench takes 12 s to 16 s per corner.

+---------------------------+---------+---------+---------+-------------+
| Figure                    | tt      | ss_cold | ff_hot  | ss_cold_low |
+===========================+=========+=========+=========+=============+
| offset_mv                 | -5.213  | -4.527  | -3.532  | -4.527      |
+---------------------------+---------+---------+---------+-------------+
| gain                      | 1.00533 | 1.00501 | 1.00475 | 1.00501     |
+---------------------------+---------+---------+---------+-------------+
| rout_ohm                  | 18.41   | 11.61   | 41.64   | 11.61       |
+---------------------------+---------+---------+---------+-------------+
| f0_mhz                    | 4.506   | 5.842   | 3.566   | 6.180       |
+---------------------------+---------+---------+---------+-------------+
| q                         | 0.3385  | 0.3107  | 0.3786  | 0.3891      |
+---------------------------+---------+---------+---------+-------------+
| dc_error_mv               | 0.209   | 0.306   | 0.173   | 0.306       |
+---------------------------+---------+---------+---------+-------------+
| peaking_db, transistors   | 0.52    | 0.38    | 0.75    | 0.68        |
+---------------------------+---------+---------+---------+-------------+
| peaking_db, model         | 0.67    | 0.58    | 0.80    | 0.84        |
+---------------------------+---------+---------+---------+-------------+
| bw_mhz, transistors       | 13.2    | 16.4    | 10.2    | 16.1        |
+---------------------------+---------+---------+---------+-------------+
| bw_mhz, model             | 14.8    | 20.6    | 10.7    | 18.2        |
+---------------------------+---------+---------+---------+-------------+

On the schematic core (``--schematic``) dc_error_mv reads 0.210, 0.307, 0.173 and 0.307 mV at the same
corners. The whole DC error is the transistors' curvature about their line, which the model does not carry.
Its largest point is at 0.8 V (-505 uV at ss_cold). The bandwidth here is from BUS through the input switch,
RIN and the input shunt, so it is higher than the ac testbench's figure through 10 kOhm, which also carries
the capacitance on BUS.

Note the limits of the model:

- the input draws no current and has no capacitance, so the mux and the capacitance on BUS are not modelled;
- only observe mode is modelled, and a disabled output keeps 1 pS to VSS;
- the model is linear and noiseless.

Residual record
---------------

``make residual-record`` runs tcl/residual_record.tcl outside CI and writes doc/residual_record.csv. It takes
the spread of offset and gain from the model bench at tt with 30 fixed-seed mismatch samples (seeds 1 to 30),
the curvature and noise from the same corner, and draws 3000 model dies with seed 1. Each die is read at 0.8, 0.9, 1.1
and 1.2 V by the compiled model in one ngspice operating point, and the tester's two-point correction from the
0.8 V and 1.2 V readings gives the residual at 0.9 V and 1.1 V.

A purely linear die leaves no residual after a two-point correction, so every reading also carries what a
tester sees:

- the transistors' curvature at tt, the residual of the model bench's line fit at that input;
- the buffer's own noise as an independent Gaussian of 30.5 uVrms (the noise bench's .noise figure from
  10 Hz to 1 MHz at tt, input-referred).

Both are referred to the input. Taking the whole .noise band for every reading is pessimistic for a tester that
averages.

+------------------------+---------------+---------------+
| Figure (uV)            | at 0.9 V      | at 1.1 V      |
+========================+===============+===============+
| mean                   | 401.1         | 246.4         |
+------------------------+---------------+---------------+
| sigma                  | 39.2          | 39.1          |
+------------------------+---------------+---------------+
| 1st percentile         | 311.6         | 158.3         |
+------------------------+---------------+---------------+
| median                 | 401.0         | 246.4         |
+------------------------+---------------+---------------+
| 99th percentile        | 493.0         | 336.5         |
+------------------------+---------------+---------------+
| largest                | 550.0         | 387.3         |
+------------------------+---------------+---------------+

The sampled offset is -4.38 mV with a sigma of 1.42 mV, and the gain 1.00496 with a sigma of 6.9e-5, with a
correlation of -0.95 between them. The spread itself cancels in the correction. The mean residual is the
curvature, and its sigma is the noise of three readings (1.28 times 30.5 uV at 0.9 V). The mean at 0.9 V
agrees with the correction bench's 0.40 mV at tt. The curvature at ss_cold gives about 581 uV at 0.9 V, which
agrees with the correction bench's 0.58 mV there, so a tester that runs cold should expect the larger figure.
