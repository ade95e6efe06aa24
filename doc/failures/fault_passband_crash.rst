.. ----------------------------------------------------------------------------
.. fault_passband_crash.rst
.. Ripple faults broke the trim search
.. ----------------------------------------------------------------------------

====================================
Ripple faults broke the trim search
====================================

**Case.** A circuit fault must move a figure of the model so that a row fails, and a fault
that fails by crashing the bench is no catch. Five slips were run on the model bench. Gl
biased from Gs's tree output gave 2.06 dB of model ripple at tt and 1.74 dB at slow, and at
fast the trim search stopped on a second passband lobe. Gs biased from Gl's output stopped the
search at tt the same way. One gmx copy left out of the grounded inductor, and one unit left
out of C1, gave only 1.37 and 1.70 dB at tt.

**Cause.** The trim search recentres f0 after any slip, and the terminations set the ripple,
so a slip that raises the ripple past 2 dB at one corner raises it past the 3 dB at which the
passband measure refuses a second lobe at another. No slip was found that lands between 2 and
3 dB at every corner.

**Fix.** The model fault is Gin biased from Gl's tree output, which leaves the passband's shape
alone and moves the model's midband gain to -11.2 to -11.8 dB at the three corners, caught by
the project's model_gain row. The second fault, the buffer's tree output entered with 340
copies, takes the supply power to 1.57 mW. Neither weakens the design.

**Source.** ``signoff sim signoff/tonepass.toml model --corner tt,slow,fast --samples 0`` on
patched copies of the project, schematic with ind_float extracted, and the fault runs of
``signoff run signoff/tonepass.toml``.
