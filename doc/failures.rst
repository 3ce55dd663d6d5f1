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
