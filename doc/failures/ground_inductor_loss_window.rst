.. ----------------------------------------------------------------------------
.. ground_inductor_loss_window.rst
.. Grounded inductor loss spread across the window
.. ----------------------------------------------------------------------------

===============================================
Grounded inductor loss spread across the window
===============================================

**Case.** The first drawing of ind_ground, with CL behind five res_high_po_5p73 units in series,
gave an extracted loss of -0.706 % at fast and +0.531 % at ss_hot_low_supply (-0.225, +0.199 and
-0.011 % at tt, slow and ss_cold_high_supply). The spread of 1.24 % filled nearly all of the
1.34 % window, and fast was outside it.

**Cause.** The OTAs' own loss, on the schematic with the series resistor shorted, runs from
-0.64 % at fast to +0.27 % at ss_hot_low_supply. There the PMOS mirror devices and the gmx
tails keep only 34 to 35 mV above their saturation voltage. The series term omega CL Rs follows R C, which is 0.78 of
its typical value at fast and 1.32 at ss_hot_low_supply, so it added most where the loss was
already highest. The drawn wiring adds about -0.36 % at fast and -0.23 % at ss_hot_low_supply.

**Fix.** The series resistor is removed and CL sits on z. A shunt of 14 res_high_po_0p35 units of
L = 93 in series (1.31 MOhm at tt) runs from z to vss. Its term 1/(omega CL Rp) follows
1/(R C), so it adds most at fast. With the bias and the trim target of that run, the extracted loss was -0.174, +0.104, -0.478, -0.144 and
+0.347 % at tt, slow, fast, ss_cold_high_supply and ss_hot_low_supply, a spread of 0.83 %.

**Source.** ``signoff run signoff/ind_ground.toml`` on the extracted layout, and the bench deck
rerun at each corner with the run's header on the schematic netlist and on the extracted netlist
with the resistor shorted or replaced.
