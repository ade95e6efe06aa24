.. ----------------------------------------------------------------------------
.. im3_record_overwritten.rst
.. Neighbour code overwrote the IM3 record
.. ----------------------------------------------------------------------------

========================================
Neighbour code overwrote the IM3 record
========================================

**Case.** The two-tone spectrum drawn for the datasheet from im3.txt at slow showed products
of -50.0 and -50.7 dBc, where the im3 bench had printed -44.4 dBc for the chosen code 13.

**Cause.** The im3 bench runs a second record at the neighbouring code, and both runs wrote
im3.txt, so the file left in the run folder held the neighbour's record (code 12, -52.5 dBc
in the bench's own measure). The printed figures were right, since each was taken before
the next run.

**Fix.** The neighbour's record is written to im3_neighbour.txt. The datasheet's spectrum now
reads the chosen code's record and shows -44.7 and -46.7 dBc against the larger tone.

**Source.** im3 bench at slow of ``signoff run signoff/tonepass.toml``, schematic with
ind_float extracted, before and after the fix.
