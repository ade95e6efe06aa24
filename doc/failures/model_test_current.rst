.. ----------------------------------------------------------------------------
.. model_test_current.rst
.. Unit test current disturbed the other stages' readings
.. ----------------------------------------------------------------------------

========================================================
Unit test current disturbed the other stages' readings
========================================================

**Case.** With vcm_ref as a replica fed from the tree, the first model bench that read the
AC-coupled input gave f0 0.108 % above the transistors at tt, code 8, and ripple 0.04 dB
high. Readings taken in the rounds that drove VCM and OUT moved when the test current was
made smaller: Gin's gate capacitance read 78 fF with a unit current and 87 fF with 0.1 mA, and
the buffer's output conductance 124 and 120 uS.

**Cause.** Each round drives one port of every group at once. VCM and OUT were driven by
a unit current, which swung vcm_level by 6.3 kV at 0.5 MHz while every clamp moved its net by
1 V. vcm_ref now takes its current from the tree (ib_vcm) and holds a resistor from its output
to that bias pin, so a share of the swing reached the tree and the bias of every stage driven
in the same round. The earlier divider had no bias pin, and the error did not show.

**Fix.** The test current is 0.1 mA, which moves OUT and VCM by about as much as the clamps
move their nets, and each reading is scaled back to one ampere. The model then lies 0.036 %
below the transistors on f0, with its ripple 0.02 dB low.

**Source.** The model bench at tt, code 8, on the schematic netlists with ind_float extracted:
``signoff sim signoff/tonepass.toml model --corner tt --samples 0 -j 1`` for the fix, and its
block deck run again from the same run folder with a unit test current for the case.
