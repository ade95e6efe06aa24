.. ----------------------------------------------------------------------------
.. passband_lobe.rst
.. Passband measure took one lobe for the band
.. ----------------------------------------------------------------------------

============================================
Passband measure took one lobe for the band
============================================

**Case.** At fast, mismatch sample 12 had more than 3 dB of ripple. The passband measure
reported f0 = 0.977 MHz with -3 dB edges at 0.919 and 1.039 MHz, a band of 120 kHz around the
highest lobe, and raised no error.

**Cause.** The edges were found by walking down from the single highest point to the first
point 3 dB below it. With a dip deeper than 3 dB inside the band, that walk stops at the dip,
so the second lobe was left outside the band unseen.

**Fix.** The measure fails when any point outside the -3 dB edges comes within 3 dB of the peak,
and every ac run prints ripple_db, the highest in-band point over the deepest in-band dip. The
tests feed it two-lobe responses with dips of 2.5 and 4.5 dB.

**Source.** The figures are from the schematic netlists, in the 20-sample ac run at fast of
``signoff run signoff/tonepass.toml`` before this repair.
