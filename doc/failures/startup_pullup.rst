.. ----------------------------------------------------------------------------
.. startup_pullup.rst
.. Start-up device left on by a weak clear transistor
.. ----------------------------------------------------------------------------

==================================================
Start-up device left on by a weak clear transistor
==================================================

**Case.** With the first start-up sizing the tree current rose by 52% between 1.62 V and
1.98 V at tt, where a cascoded bias should move by about 2%.

**Cause.** MNS2 (W/L = 1/1, gate at the reference gate, about 0.52 V) could not sink the
current of the pull-up MPS1 once VDD was above about 1.7 V. The kick node sat at 0.54 to
0.64 V, so MNS3 stayed on and pulled extra current from the PMOS gate line.

**Fix.** MNS2 is 4/0.5. The kick node now stays below 20 mV at every corner from 1.62 to
1.98 V. The supply shift of the tree current is printed by the bias_trim testbench
(supply_shift_pct).

**Source.** Every figure here comes from the schematic netlists, in the bias_trim bench at tt (``make bias-trim``).
