.. ----------------------------------------------------------------------------
.. tree_startup_slew.rst
.. Tree gates slow to start after the supply ramp
.. ----------------------------------------------------------------------------

================================================
Tree gates slow to start after the supply ramp
================================================

**Case.** Once the startup bench held the real vcm_ref in place of an ideal VCM, the settle row
failed at slow. At code 0 the tree current settled within 1 % 17.7 us after the start of the
10 us ramp and VCM 26.2 us after it. With the L = 2 cascodes of the supply drift repair the
figures grew to 22.3 and 29.2 us.

**Cause.** The PMOS tree gates (gate5 and cas5) follow VDD during the ramp, and they carry
about 80 pF of tree mirror and cascode gates. The core ran 8 us into the ramp, but the stage 4
current at code 0 then took 7 us to pull the tree gates down by 0.5 V. VCM only starts to
charge its 50 pF once the tree runs, at 4.7 uA at code 0 and slow, which takes another 8 us.

**Fix.** A start-up kick in bias_trim. A weak pull-up (two pfet_01v8 of 0.42/20) holds MKD
on, which draws the tree input down, until four tree copies into a four-unit diode sense the
tree current and a 16-unit copy of that diode clears the kick node to about 6 mV. At slow the
tree now settles in 16.1 us and VCM in 15.8 us, and the start error stays at 0.01 %.

**Source.** Schematic netlists, in the startup bench (``signoff sim signoff/tonepass.toml
startup --corner slow --samples 0``) and a transient of the same deck at code 0 outside
signoff with the tree and VCM nodes saved.
