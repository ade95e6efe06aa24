.. ----------------------------------------------------------------------------
.. pmos_switch_leakage.rst
.. Leakage of switched lvt PMOS copies at ff and 105 C
.. ----------------------------------------------------------------------------

===================================================
Leakage of switched lvt PMOS copies at ff and 105 C
===================================================

**Case.** The switched copies of the PMOS trim stages were first turned off through their
cascode gate (pfet_01v8_lvt, L = 0.5, gate pulled to VDD). At the fast corner the seven
switched copies of stage 3 still carried 0.4 uA when off, and the stage 3 step shrank
from 70% to 51% of the current, so the code order broke between codes 7 and 8.

**Cause.** A short lvt PMOS with VSG = 0 leaks hundreds of nA at ff and 105 C. At L = 2 the
same width leaks about 13 nA, and a pfet_01v8 leaks pA.

**Fix.** The switched copies (L = 4) are turned off at their own gates, the transmission
gates use L = 2, and the off clamps are pfet_01v8 and nfet_01v8.

**Source.** Every figure here comes from the schematic netlists, in the bias_trim bench at fast (``make bias-trim``).
