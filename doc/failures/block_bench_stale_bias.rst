.. ----------------------------------------------------------------------------
.. block_bench_stale_bias.rst
.. Block benches fed stale bias currents
.. ----------------------------------------------------------------------------

======================================
Block benches fed stale bias currents
======================================

**Case.** The ind_float bench fed its bias pins 3.81 and 1.667 uA, 2 to 3 % above the tree's
3.737 and 1.619 uA at code 8 and tt, and read L = 4.05 mH where the tree's currents give
4.16 mH. The buffer bench fed 10 uA, which the old buffer's 27-unit sink, 27 times its
one-unit diode, turned into about 270 uA, and the new 32-unit sink on a four-unit diode would
turn into about 80 uA, against the 33 uA that the buffer carries in the filter.

**Cause.** Both benches had typed-in currents from an earlier tree that were not updated when
the tree's copies changed.

**Fix.** Both benches take the currents that the bias_trim bench prints at code 8 and tt,
named in a comment beside them (30 and 13 copies of 0.1246 uA for ind_float, 34 copies for
the buffer). The loss row of ind_float was run again at these currents and passes with
-0.008, +0.308 and -0.348 % at tt, slow and fast.

**Source.** ``signoff sim signoff/tonepass.toml bias_trim ind_float buffer --corner tt`` and
``signoff run signoff/ind_float.toml``, schematic for the bias and the buffer, ind_float
extracted.
