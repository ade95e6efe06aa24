.. ----------------------------------------------------------------------------
.. passband_ripple_terminations.rst
.. Ripple over mismatch at fast
.. ----------------------------------------------------------------------------

=============================
Ripple over mismatch at fast
=============================

**Case.** With Gs and Gl at the prototype's 100 uS, the ripple was 1.12, 0.93 and 1.44 dB at
tt, slow and fast, and fast samples 2, 14 and 19 of the 20 went over the 2 dB row (2.17, 2.06
and 2.07 dB). The 100 fast samples reached 2.42 dB. At fast the band rose towards its upper
edge: peaks of -5.86, -6.04 and -5.39 dB at 0.84, 0.98 and 1.17 MHz, dips of -6.83 and
-6.72 dB.

**Cause.** The ladder was not detuned. Moving C1, C3 or C2 by 3 to 4 % either way raised the
ripple at tt and fast, and adding 0.28 % of loss to L1 and L3 lowered it by 0.03 dB only. The
terminations set it: 3 uS more at n1 or n3 lowered it, 3 uS less raised it, and the ripple
followed the sum of the Gs and Gl copies. The sizing model shows the same. Its design case has
1.36 dB of ripple against the prototype's 1.0 dB, 0.36 dB of it from the 0.15 pF at nm, and a
stronger termination at either end brings it back. Gl, however, sets the current in L2 at
midband, so a stronger Gl raised the swing in L2 and the IM3 at fast (code 1, the neighbour
code) from -41.0 to -39.0 dBc at the same gain. A stronger Gs did not.

**Fix.** Gs takes 21 copies of the tree unit against Gl's 15 (about 123 and 100 uS at tt), and
Gin 24 copies against 20 (about 132 uS) to hold the midband gain. In the sizing model these
values give 0.97 dB of ripple and -50.9 dBc against 1.36 dB and -51.2 dBc, and the same 123 uS
in Gl instead gives -48.5 dBc. The filter's figures with this fix are in "Passband over mismatch"
and the README's results table.

**Source.** The ripple and IM3 figures are from decks run outside signoff at fixed trim codes
(8, 12 and 2 at tt, slow and fast for ripple, code 1 at fast for IM3), built from the ac and
im3 run folders of ``signoff run signoff/tonepass.toml`` with the schematic netlists and the
extracted ind_float, with the termination copies changed in the deck. The model figures are
from ``tonepass.ladder`` with Gs, Gl and Gin changed.
