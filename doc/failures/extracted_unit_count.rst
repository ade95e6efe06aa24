.. ----------------------------------------------------------------------------
.. extracted_unit_count.rst
.. Extracted inductors too slow for the filter benches
.. ----------------------------------------------------------------------------

===================================================
Extracted inductors too slow for the filter benches
===================================================

**Case.** With ind_ground drawn and both grounded inductors simulated extracted, the ac bench
at tt took 10 min 33 s against 1 min 32 s for the same run on the merged netlist below, with
the same figures to every printed digit (f0 0.98086 MHz, gain -6.5555 dB, ripple 1.6314 dB,
noise 105.83 uV). At that rate the sign-off run could not finish in CI.

**Cause.** Magic writes every drawn unit as its own transistor. One ind_ground holds 1,976 of
them against 255 multiplied devices in its schematic, so the two grounded inductors put about
4,000 BSIM4 instances into each filter run.

**Fix.** ``make extracted`` takes Magic's extraction of each inductor from its own
configuration (``signoff extract``) and merges the units that share all four nets, model and
size into one device of mult units (tonepass/extracted.py). Every capacitance is kept, and the
kit's mismatch scales with the units through mult, as on the schematic. The filter's
configuration names the merged netlists as the cells' extracted netlists. The inductors' own
configurations keep Magic's netlist, so their loss rows judge the unmerged extraction.

**Source.** ``signoff sim signoff/tonepass.toml ac --corner tt --samples 0 -j 1`` on both
netlists, with ind_float and ind_ground extracted.
