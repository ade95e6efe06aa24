.. ----------------------------------------------------------------------------
.. buffer_bias_noise.rst
.. Bias noise copied into OUT by the buffer sink
.. ----------------------------------------------------------------------------

=============================================
Bias noise copied into OUT by the buffer sink
=============================================

**Case.** The first whole-filter ac run at tt gave 165 uVrms of noise referred to the
source, against 150. The buffer's own share was 68 uV, the trim chain's 71 uV and the
bias core's 38 uV, more than any inductor.

**Cause.** The tree feeds the buffer 1.25 uA, and its sink copies that current 27 times.
The noise of the bias diode, of the tree output and of everything up the trim chain reaches
the sink gate unfiltered, so 27 times its current noise flows into OUT through the
follower's 1/gm.

**Fix.** The sink gates are fed through a res_high_po of about 190 kOhm with 10 pF of MIM
to VSS, a pole near 80 kHz. The same run then gave 130 uV in all, with 20 uV from the
buffer, 7 uV from the trim chain and 4 uV from the core.

**Source.** Every figure here comes from the schematic netlists, in the ac bench at tt (``signoff sim signoff/tonepass.toml ac --corner tt``), before and after the fix.
