.. ----------------------------------------------------------------------------
.. pmos_cascode_room.rst
.. Low-voltage cascode mirrors out of room at fast
.. ----------------------------------------------------------------------------

================================================
Low-voltage cascode mirrors out of room at fast
================================================

**Case.** At fast (ff, 1.98 V, 105 C) the ota_diso mirror had a VSG of 0.375 V against 0.41 V
needed, its cascode MQL sat 0.11 V into triode, and ota_sido's mirror devices were in triode at
every corner. The inductor bench gave a negative net Q at fast. A first repair with a longer,
sparser mirror (12 units of 2/4) put the mirror pole near 9 MHz and gave -55 mrad of phase at
1 MHz.

**Cause.** A low-voltage cascode has the mirror's VSG less the mirror's own VDSAT to work with,
and that room grows with the mirror's current density. A sparser mirror helps only the cascode.
The NMOS cascode of pair B, referred to pair A's source through an lvt device, swung from 0.14 V
of pair B's VDS at slow to 0.31 V at fast and pushed the output cascode into triode.

**Fix.** A short, fairly dense mirror (L = 1, two units a side) under a wide, sparse cascode
(26 units in ota_diso, 13 in ota_sido) whose gate comes from a replica. ota_sido's PMOS unit
went from 1 to 2 um, which gave 112 mV of cascode room at fast against 38 mV. Pair B's cascode
is referred to pair B's own source through a stack of nfet_01v8 units, whose threshold step
against the lvt devices stays within 0.13 to 0.21 V over the corners. Every pair, tail,
cascode and mirror device is then saturated at tt, slow, fast and the crossings, the tightest
by 31 to 48 mV at fast.

**Source.** The ota_diso, ota_sido and inductor benches on the schematic netlists at tt, slow
and fast (``make ota-benches``), and the same benches at the crossing corners.
