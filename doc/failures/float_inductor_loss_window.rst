.. ----------------------------------------------------------------------------
.. float_inductor_loss_window.rst
.. Floating inductor loss past the window when hot
.. ----------------------------------------------------------------------------

===============================================
Floating inductor loss past the window when hot
===============================================

**Case.** With CL2 behind three res_high_po_5p73 units in series (43 Ohm at tt), the extracted
ind_float read +0.697 % at ss_hot_low_supply against the 0.67 % limit, and -0.120, +0.346,
-0.458 and +0.183 % at tt, slow, fast and ss_cold_high_supply. The spread of 1.16 % filled
most of the 1.34 % window.

**Cause.** The two OTAs and the wiring alone, with the series resistor shorted in the
extracted netlist, give -0.66 % at tt, -0.88 % at fast and 0.00 % at ss_hot_low_supply. The
series term omega CL2 Rs follows R C, which is 0.78 of its typical value at fast and 1.32 at
ss_hot_low_supply, so it added +0.70 % at ss_hot_low_supply, where the loss was already
highest, and only +0.42 % at fast.

**Fix.** As in ind_ground, the series resistor is removed and CL2 sits on z. A shunt of 18
res_high_po_0p35 units of L = 93 in series (about 1.7 MOhm at tt) runs from z to vss, right of
ota_sido. Its term 1/(omega CL2 Rp) follows 1/(R C), so it adds most at fast. A first shunt of
20 units gave -0.429 % at fast and +0.350 % at ss_hot_low_supply, and 18 units centre the loss
in the window. With the tree's currents at the filter's codes the extracted loss is now
-0.165, +0.095, -0.371, -0.069 and +0.386 % at tt, slow, fast, ss_cold_high_supply and
ss_hot_low_supply, a spread of 0.76 %. The shunt takes 0.5 uA from z, which sets n 1.8 to 4.0
mV below p at DC.

**Source.** ``signoff run signoff/ind_float.toml`` and ``signoff sim signoff/ind_float.toml
ind_float --corner CORNER --samples 0`` on the extracted layout, fed from
benches/inductor_bias.csv, and the bench deck rerun at each corner with the run's header on
the extracted netlist with the series resistor shorted.
