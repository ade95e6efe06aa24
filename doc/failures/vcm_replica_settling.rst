.. ----------------------------------------------------------------------------
.. vcm_replica_settling.rst
.. Filtered VCM replica too slow after a supply ramp
.. ----------------------------------------------------------------------------

=================================================
Filtered VCM replica too slow after a supply ramp
=================================================

**Case.** The first replica VCM (four nfet_01v8 units of 0.75/1 fed with 96 tree copies,
then 60k of res_high_po and 50 pF) came within 1 % of its final level 25.0 us after the start
of a 10 us supply ramp at tt and 29.5 us at slow, against the 30 us that the function bench
allows before its quiet window.

**Cause.** The tree current only flows near the end of the ramp (about 11 us at slow), and
from there VCM followed the replica through the filter's time constant of about 4 us at the
high passive corner. A filter fast enough to settle in time has its corner near 100 kHz,
which lets the replica's and the tree's noise into the band.

**Fix.** A start-up timer in vcm_ref: a small copy of the replica current (nfet_01v8 0.42/16
on the replica gate, mirrored by two pfet_01v8_lvt of 0.42/4) charges four 10 x 10 um MOS
gates, and until they pass the threshold of an inverter an nfet_01v8_lvt switch (4/0.5)
shorts the filter resistor. VCM then follows the replica while the tree comes up, and the
filter resistor could rise to about 120k, a corner of 25 kHz. The switch opens 8 to 12 us
after the tree starts. VCM then settled within 1 % in 10.8 to 15.6 us at the five corners
at their trim codes. At code 0 it also needed the tree kick of the design failure note
"Tree gates slow to start after the supply ramp".

**Source.** A deck of bias_core, bias_trim and vcm_ref with diode loads on the other tree
outputs, outside signoff, at tt, slow, fast, ss_cold_high_supply and ss_hot_low_supply at
their trim codes (8, 13, 2, 13, 13), on the schematic netlists. The vcm_ref bench
(``signoff sim signoff/tonepass.toml vcm_ref --corner tt``) gives 13.3 us at tt.
