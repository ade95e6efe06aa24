.. ----------------------------------------------------------------------------
.. vcm_replica_drop.rst
.. Resistor drop under a pair replica did not follow the tails
.. ----------------------------------------------------------------------------

============================================================
Resistor drop under a pair replica did not follow the tails
============================================================

**Case.** A replica of the ota_sido A pair (nfet_01v8_lvt 0.75/1 at the pair's density) on
a res_high_po, fed from the tree, gave the tails a VDS of 0.077 V at fast (code 2) and
0.164 V at ss_hot_low_supply (code 13), against a saturation voltage of 0.096 and 0.124 V.
With the drop sized for fast, VCM at ss_hot_low_supply reached 0.92 V, where the Gin cascode
leaves saturation from 0.89 V.

**Cause.** The drop is the trimmed tree current times a resistor. The trim code and the
resistor's temperature coefficient move it by a factor of two over the corners, while the
tails' saturation voltage moves by a factor of 1.7 the other way between fast and the slow
part at 105 C. An OTA sweep against an ideal VCM showed how narrow the window is there:
0.79 to 0.89 V at ss_hot_low_supply, 0.76 to 0.96 V at slow.

**Fix.** The replica is a standard-threshold nfet_01v8 at twice the pair's density, with no
resistor. Its VGS sits above the lvt pair's by the step between the two thresholds, which
holds within 0.02 V over process and temperature. VCM reads 0.702, 0.771, 0.840, 0.842 and
0.831 V at fast, tt, slow, ss_cold_high_supply and ss_hot_low_supply, and every tail keeps
34 to 66 mV above its saturation voltage at the chosen codes.

**Source.** Decks outside signoff on the schematic netlists: the OTA operating points of the
whole filter against an ideal VCM at each corner and code, and the replica on a tree output
at the same corners and codes.
