.. ----------------------------------------------------------------------------
.. gin_blocker_compression.rst
.. Input transconductor compressed by a blocker
.. ----------------------------------------------------------------------------

============================================
Input transconductor compressed by a blocker
============================================

**Case.** With IN AC-coupled straight to one Gin (10 pF and about 1 MOhm), a 250 mVpp blocker
at 2 MHz beside the 25 mVpp tone at 1 MHz moved the tone's gain by -1.26 dB at tt, and a
2.125 MHz blocker left an in-band product at 1.125 MHz of -24.8 dBc.

**Cause.** Gin sees the whole blocker before any filtering, and its pair leaves its linear
range at that swing. With an ideal linear Gin in a private copy, the shift fell to 0.02 dB and
the product to -40.5 dBc, so Gin alone set both.

**Fix.** A capacitive half divider at Gin's gates: 2 pF from IN and 1.6 pF to VSS, biased at
VCM by about 2.5 MOhm of res_high_po, and two ota_diso copies in parallel, on twice the tree
copies, to keep the gain. The shift is -0.07 dB and the product -27.4 dBc at tt. The product
stays above the project's goal of -40 dBc, because a single-ended input still drives the pair
with half its swing as common mode.

**Source.** ``signoff sim signoff/tonepass.toml blocker ac --corner tt --samples 0`` on the
schematic with ind_float extracted, for both inputs.
