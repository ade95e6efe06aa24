.. ----------------------------------------------------------------------------
.. witness_threshold_noise.rst
.. Witness took solver noise for a new sample
.. ----------------------------------------------------------------------------

===========================================
Witness took solver noise for a new sample
===========================================

**Case.** In the 100-sample ac run at fast, sample 12 stopped with "the witness threshold
moved from 0.394375616 to 0.394375617 V: a new mismatch sample". Its trim search had run
normally, and the run gave no figure.

**Cause.** The witness compared the threshold of its mismatch transistor for exact equality
between operating points at the same temperature. Each operating point is solved anew after
the code and supply change, and the threshold depends weakly on the bias, so the same sample
can read a few nanovolts apart. A new mismatch draw moves it by millivolts.

**Fix.** The threshold may move by 1 uV at most before the witness calls it a new sample.
tests/test_witness.py holds the readings of sample 12 as a case that must pass, beside the
0.1 mV move that must fail.

**Source.** The readings are from the 100-sample ac run at fast of ``signoff sim
signoff/tonepass.toml ac --corner fast --samples 100``, on the schematic netlists with the
extracted ind_float.
