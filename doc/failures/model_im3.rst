.. ----------------------------------------------------------------------------
.. model_im3.rst
.. Model IM3 off the transistors by 4 to 5 dB
.. ----------------------------------------------------------------------------

===========================================
Model IM3 off the transistors by 4 to 5 dB
===========================================

**Case.** At 25 mVpp and 100 kHz spacing the model gives -45.7, -40.3 and -51.9 dBc at tt,
slow and fast, where the im3 bench gives -50.9, -44.4 and -47.8 dBc on the transistors.

**Cause.** The model's third-order terms are static, fitted to DC sweeps of each stage over
+-60 mV with its other ports clamped. In the filter each stage sees its swing at 1 MHz with
its own phase, the second-order terms that mix with the tones are left out, and the buffer is
linear. Which of these sets the difference was not isolated.

**Fix.** None in the model. Its IM3 sweep is recorded as showing how IM3 moves with amplitude
and spacing, and the IM3 rows stay with the transistors.

**Source.** The model_im3 bench of ``make model-sweeps`` and the im3 bench of ``signoff run
signoff/tonepass.toml``, schematic with ind_float extracted.
