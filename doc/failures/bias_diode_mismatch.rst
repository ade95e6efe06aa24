.. ----------------------------------------------------------------------------
.. bias_diode_mismatch.rst
.. Small bias diodes detune the floating inductor
.. ----------------------------------------------------------------------------

==============================================
Small bias diodes detune the floating inductor
==============================================

**Case.** In the 20-sample ac runs of the sign-off run before this repair, samples 12 and 13
at slow and at fast had 3 to 5 dB of in-band ripple. At slow, sample 12 trimmed to code 7 gave
peaks at 0.62, 0.67 and 0.88 MHz with a dip at 0.80 MHz, and sample 13 a midband gain of
-7.57 dB. The DC operating points were normal.

**Cause.** The bias diode of L2's ota_sido was one finger of 0.75/2 feeding tails 24 to 31 times
its size, in weak inversion. Its threshold sat 8 to 12 mV off its neighbours, which made L2's
gmx gmz about 16 % high against L1 and L3 and detuned the middle resonator. Moving that one
threshold by 7 mV restored a normal band, and raising a good sample's L2 gmx bias by 32 % broke
it the same way.

**Fix.** Both OTAs and the tree outputs that feed them are built from repeated nf = 1 units of
one finger width. Every bias diode is at least four units, no mirror ratio exceeds eight, and
the L2 stages draw the current this needs. Gain, both rejections and ripple are now rows of
the project's own over the 20 samples at slow and fast.

**Source.** Ripple, peaks and gain are from the schematic netlists, in the 20-sample ac runs at
slow and fast of ``signoff run signoff/tonepass.toml``. The threshold and bias experiments
reran sample 12 at slow outside signoff with its run folder's header.
