.. ----------------------------------------------------------------------------
.. model_vcm_coupling.rst
.. Model missed the signal on VCM
.. ----------------------------------------------------------------------------

===============================
Model missed the signal on VCM
===============================

**Case.** The first model, with every node's capacitance to an ideal VCM, agreed with the
transistors on f0 within 0.2 % at tt, code 8, but its stopband did not: -75.3 dB against
-58.6 dB at 0.2 MHz, and 38.5 against 41.5 dB of rejection at 0.5 MHz.

**Cause.** VCM carries the signal. The inputs of the OTAs that sense against VCM couple their
ladder nodes to it through the gate capacitance, about 0.25 pF from n1 and from n3 and 0.19 pF
from each grounded inductor's capacitor node, and vcm_ref holds VCM with 49 uS and 50 pF. VCM
then sits 40 to 57 dB below the source in the transistor filter, and in the stopband n3 follows
it through the grounded L3. The block benches had clamped every port to one ideal VCM, so the
coupling was counted as capacitance to ground.

**Fix.** The block bench gives every stage its own VCM net, clamped but never driven, and reads
the current that each port's drive sends into it. That share of each node's capacitance goes
to VCM in the model, and vcm_ref's output admittance is measured with a test current. The model
then follows the transistors within 0.35 dB from 0.2 to 2 MHz at tt, the most on the steep
skirts beside the band, and within 0.2 dB on both rejections.

**Source.** ``signoff sim signoff/tonepass.toml model --corner tt --samples 0`` for the case,
and the model bench of ``signoff run signoff/tonepass.toml`` for the fix, schematic with
ind_float extracted, each compared point by point with the same run's transistor response.
