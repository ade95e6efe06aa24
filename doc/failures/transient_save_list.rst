.. ----------------------------------------------------------------------------
.. transient_save_list.rst
.. IM3 at the neighbouring code lost its witnesses
.. ----------------------------------------------------------------------------

=================================================
IM3 at the neighbouring code lost its witnesses
=================================================

**Case.** Once the im3 bench also measured the code on the target's far side, every im3 run
of the sign-off run stopped with "the witnesses printed nothing" at all three corners, so the
im3 rows were not measured.

**Cause.** The transient saves only the vectors it records, to keep the raw data small. That
save list stayed in force, so the operating point that witnesses the second code kept no
v(vdd), and the supply witness found nothing to read.

**Fix.** The transient drops its save list (``delete all``) once its record is written. A
small deck confirmed that an op after ``save v(a)`` and a transient keeps no other vector,
and that it does after ``delete all``. Rerun alone, the im3 bench then gave -50.5, -49.9 and
-49.1 dBc at tt, slow and fast at the chosen code, and -57.8, -42.7 and -41.0 dBc at the
neighbour.

**Source.** The im3 runs of ``signoff run signoff/tonepass.toml`` and of ``signoff sim
signoff/tonepass.toml im3`` at tt, slow and fast, on the schematic netlists with ind_float
extracted.
