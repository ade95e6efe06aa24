.. ----------------------------------------------------------------------------
.. goals.rst
.. Rows and goals still missed, with their attempts
.. ----------------------------------------------------------------------------

==================================
1. Rows and goals still missed
==================================

Three rows of the specification are missed at the slow part hot at the low supply,
ss_hot_low_supply, which the locked limits now hold as a corner: im3, gain and function. They
are misses of the specification's rows and are listed as such in ``signoff/pending``. The
project's own rows and goals that are missed follow them. All runs are on the schematic
netlists with both drawn inductors extracted (capacitance only), with no mismatch unless a
sample count is given, and the sign-off figures are from ``signoff run signoff/tonepass.toml``.

1.1 IM3 at ss_hot_low_supply
============================

The im3 row reads -34.2 dBc at code 13 and the im3_neighbour row -34.4 dBc at code 14, against
-40 dBc. The upper product at 1.15 MHz, inside the passband there, lies about 5 dB above the
lower one. The other corners give -45.9 to -53.0 dBc. The runs below were each made on a
private copy of the project at that corner, with the im3 bench, to rule out causes. None of
them moved the figure by more than 1.3 dB.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change in the private copy
     - im3 (dBc)
     - neighbour (dBc)
   * - none
     - -35.1
     - -34.8
   * - VCM from an ideal 0.55 VDD in place of vcm_ref
     - -34.5
     - -35.5
   * - the earlier DC-coupled single Gin
     - -35.9
     - -35.7
   * - the bias core without its temperature bleed
     - -35.5
     - -34.2
   * - L2 on its own ideal 1.8 V supply
     - -34.4
     - -34.3
   * - L1 and L3 on their own ideal 1.8 V supply
     - -34.4
     - -34.7
   * - Gin, Gs and Gl on their own ideal 1.8 V supply
     - -33.9
     - -34.4
   * - the buffer on its own ideal 1.8 V supply
     - -34.2
     - -34.5

The cause is in the OTAs. Each cancels its third-order term between pair A and pair B, and
the cancellation holds near one bias current, which falls as the die warms, while the bias
raises the tree's current with temperature to hold gm: at code 13 at ss_hot_low_supply every
tree output carries 1.68 times its current at tt and code 8. ota_sido alone, driven by two
25 mV tones, is best at 1.67 uA at tt (-69.4 dBc) and at 1.4 uA at ss_hot_low_supply
(-71.9 dBc), where L2's gmx stage runs at 2.81 uA (-51.9 dBc). The node swings inside the
filter are the same at both corners within 1.5 mV, and the whole filter on a 1.8 V supply at
that corner still gives -34.3 dBc, so the stages are less linear, not overdriven. The model,
built with its third-order terms at that corner and code, gives -33.3 dBc; with L2's gmx term
alone it gives -38.4 dBc, and without it -40.2 dBc, so L2's gmx stage leads. The block
benches of the OTAs feed their typical currents at every corner and so never saw the shift.

Three attempts changed the share of pair B, each in a private copy with the tail-B units of
the extracted inductors edited to match in place of a redraw (im3 at the chosen and the
neighbour code, in dBc):

.. list-table::
   :header-rows: 1
   :widths: 46 10 22 22

   * - Attempt
     - Target (MHz)
     - ss_hot_low_supply
     - slow
   * - 1: ota_sido pair B of 3 units in place of 5
     - 0.982
     - -46.0 / -49.0
     - -40.0 / -32.1
   * - 2: attempt 1 and ota_diso pair B of 2 units in place of 3
     - 0.982
     - -58.5 / -51.3
     - -31.4 / -36.6
   * - 3: ota_sido pair B of 4 units in place of 5
     - 1.000
     - -39.0 / -39.2
     - -50.3 / -41.5

Each share that holds the hot corner loses the cold one, because the null must follow the
tree's current over temperature, and attempt 1 also took the ripple past 2 dB at fast and at
ss_hot_low_supply (2.08 and 2.16 dB). None was taken. The fix needs the OTAs changed, for
example a current for pair B's tail that rises with temperature, or pair A nearer moderate
inversion so that both pairs' cubic terms drift alike, and with it both inductors redrawn.

1.2 Gain and the 1 MHz tone at ss_hot_low_supply
================================================

The gain at f0 reads -7.60 dB and the 1 MHz tone -8.02 dB against -7.5 dB, with -6.45 to
-6.60 dB and -6.89 to -7.15 dB at the other corners. Both inductors' loss is positive there
(ind_float +0.39 %, ind_ground +0.53 % on their own benches), and the passband is tilted,
with its lower half 0.7 to 1 dB below its upper half. The first layout of ind_float gave
+0.70 % there and a gain of -7.76 dB; its shunt resistor (design failure note "Floating
inductor loss past the window when hot") took back 0.16 dB.

1.3 Supply rejection
====================

The project's psrr row of 30 dB is missed at every corner: 28.7, 26.3, 29.4, 29.1 and 22.4 dB
at tt, slow, fast, ss_cold_high_supply and ss_hot_low_supply, and on the mismatch samples.
The first attempt, VCM referred to VSS, took it from about 2 dB to these figures. With every
transconductor group on a quiet supply in turn at tt, Gin, Gs, Gl, L1, L2, L3 and the buffer
each add a similar share: the supply's gain to OUT is -34.7 dB with all on the supply and
-61 dB with all quiet, and VCM's own supply gain in the filter is -61 dB. The rest lies in the
OTAs' own supply paths (their PMOS mirrors and cascode bias), so the next attempt is in the
OTA cells, which are drawn inside both inductors.

1.4 Blocker product
===================

The goal of -40 dBc for the in-band product at 1.125 MHz of a 250 mVpp blocker at 2.125 MHz
is missed. The AC-coupled single Gin gave -24.8 dBc at tt, and the capacitive half divider
with two Gin copies gives -27.4 dBc. An ideal linear Gin gives -40.5 dBc, so the single-ended
drive of the input pair sets the product. The blocker row itself (the tone's gain moved by at
most 1 dB) is met at every corner.

1.5 Grounded inductor at fast
=============================

The ind_ground block bench finds a second operating point of the cell at fast and code 3,
with p 114 mV and z 1.19 V above VCM, where the gmx stage is beyond its input range. The loss
row is therefore not measured at fast. The filter at fast has its intended operating point,
even from a nodeset at the second one (Second operating point of the grounded inductor). The
cell needs a gmx input range that reaches the supply, or a clamp on z.

1.6 Earlier goals
=================

The goals below are from the earlier releases and have had no new design attempt.

* **Noise at fast.** 132.0 uV against the goal of 125 uV (limit 150 uV). L2's bias at 36 and
  11 copies gave 126.7 uV in an earlier release and was taken back for its IM3 at fast.
* **IM3 stretch.** The stretch row of -46 dBc is missed at fast (-45.9 dBc) and at
  ss_hot_low_supply.
* **Ripple over 100 samples at fast.** Sample 95 of 100 had 2.10 dB against 2 dB in the
  release before the reference and the input changed. The 100-sample runs at the slow part's
  two other ends are in "Passband over mismatch".
* **OTA excess noise.** The OTAs' input noise is 5.3 times 4kT/gm (ota_diso) against the
  budget's 2.5, so L1 and L3 use the budget's 400 uS fallback for gmz.
* **Trim step.** The largest step is 4.92, 5.07 and 4.68 % at tt, slow and fast against
  the specification's steps near 3.5 % spanning about +-28 % (``make trim-span``, schematic
  with both inductors extracted).
* **Power when hot.** The supply power is 1.11 mW at tt, the specification's only point, but
  1.54 mW at ss_hot_low_supply in the function bench of the sign-off run, since the bias
  raises every tree current 1.68 times there to hold gm.

1.7 Met in this release
=======================

f0 at a fixed code now holds over the supply and temperature range. The drift bench, at the
code chosen at 27 C and 1.8 V, gives a supply spread of 0.45, 0.72 and 0.29 % and a
temperature spread of 0.29, 4.36 and 3.77 % at tt, slow and fast in the sign-off run, against
1 % and 6 %, where
the earlier bias gave 4.8 % and 13.6 % at slow (Behavioural model, section 3, for the sweeps
beside the model's). f0 holds its row at both new corners, 1.020 MHz at ss_cold_high_supply,
where it read 1.114 MHz before, and 0.966 MHz at ss_hot_low_supply.
