.. ----------------------------------------------------------------------------
.. inductor_excess_phase.rst
.. Extracted floating inductor lossy and high at fast
.. ----------------------------------------------------------------------------

==================================================
Extracted floating inductor lossy and high at fast
==================================================

**Case.** The first drawing of ind_float on the re-entered OTAs gave a loss of -0.750 % at
fast against the -0.67 % limit (schematic -0.413 %), and -0.530 % at tt. Its L at tt was
4.245 mH, 4.9 % above the 4.046 mH of the schematic.

**Cause.** Each OTA lags 4 to 6 mrad at 1 MHz from its mirror and cascode poles, which pulls
the loss negative, and the drawn wiring on the OTAs' internal nodes (13 to 28 fF on ota_sido's
mirror and pair drains, 27 fF on ota_diso's dl) adds about 0.3 % more at every corner. Magic
extracts about 82 fF of fringe and strap capacitance per MIM unit, which the kit's MIM model
does not hold, so CL2 came out 0.9 pF high.

**Fix.** Three res_high_po_5p73 units of L = 1 in parallel (43 Ohm at tt, 48 at slow, 38 at
fast) are placed in series with CL2. Their loss term omega CL Rs cancels the excess phase. The
MIM units went from 29.8 to 29.1 um, so that the kit's 18.87 pF and the extracted 0.90 pF
together give the 19.8 pF of the sizing. The extracted loss is now +0.016, +0.328 and
-0.317 % at tt, slow and fast, and L at tt is 4.052 mH. The grounded inductor got the same
means in its schematic, nine units in parallel (14.4 Ohm at tt), and its loss moved from
-0.21, +0.03 and -0.46 % to +0.01, +0.30 and -0.29 %.

**Source.** ``signoff run signoff/ind_float.toml`` on the extracted layout, and the ind_float
and inductor benches on the schematic netlists at tt, slow and fast.
