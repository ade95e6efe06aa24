.. ----------------------------------------------------------------------------
.. inductor_noise.rst
.. Noise over the limit at the fast corner
.. ----------------------------------------------------------------------------

=======================================
Noise over the limit at the fast corner
=======================================

**Case.** With gmz of L1 and L3 at 200 uS the ac bench gave 157 uVrms at the fast corner
against 150, with L3 at 106 uV and L1 at 77 uV the largest shares.

**Cause.** The cross-coupled OTAs have an input noise near 6 times 4kT/gm, where the noise
budget assumed 2.5. The gmz stage's noise sits in series with the grounded inductor, so it
falls as gmz rises.

**Fix.** gmz of L1 and L3 is 400 uS (four ota_diso copies) with CL = 25.2 pF, the fallback
that the budget names. L is unchanged, and so are the z-node swing and the net Q, since CL
and the z-node conductance both double. The fast corner then gave 130 uV, tt 108 uV and
slow 88 uV, for 72 uA more supply current.

**Source.** Every figure here comes from the schematic netlists, in the ac bench at tt, slow and fast (``signoff sim signoff/tonepass.toml ac --corner CORNER``), before and after the fix.
