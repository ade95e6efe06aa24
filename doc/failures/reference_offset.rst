.. ----------------------------------------------------------------------------
.. reference_offset.rst
.. Beta-multiplier offset used up the trim range
.. ----------------------------------------------------------------------------

==============================================
Beta-multiplier offset used up the trim range
==============================================

**Case.** In the 100-sample ac run at fast, samples 59 and 88 stopped the trim search on a
saturated code: code 0 still gave f0 = 1.001 and 1.004 MHz at 27 C against the 0.982 MHz
target, more than half a step above it. The trim code spread over the samples with a sigma of
1.2 codes at fast and 0.94 at slow, about 5 % of f0, although the process alone leaves the
mean codes at 1.6 and 12.3 of 0 to 15.

**Cause.** The reference current of bias_core is set by the offset between MN1 and MN2 across
about 55 mV on R1. MN1 was one 4/1 device and MN2 four of them, so their threshold mismatch
moved the reference current with a sigma of 8.8 % over 30 seeds (fast process, 27 C, 1.8 V).
Every bias current in the filter follows the reference, so this spread moved f0 as a whole and
the trim spent its range on it.

**Fix.** MN1 is 16 units of 4/1 as four levels in series of four in parallel (16/4), and MN2
64 such units. The PMOS mirror is 16 units of 2/2 a device (16/4). Each unit keeps its channel
length, so the reference stays at the OTAs' threshold and inversion level. The reference
sigma fell to 3.0 % and the tree outputs' to 3.7 to 4.2 %. R1 went from 74 to 78 um to set the
mean current back about 2 % below its old value, which moves the trim codes towards the
middle of the range. The start-up settling at slow went from 14.2 to 14.5 us, against 20 us.

**Source.** The current spreads come from the bias_trim bench deck run outside signoff on 30
seeds with the fast process at 27 C and 1.8 V, from the schematic netlists. The trim codes are
from the schematic filter with the extracted ind_float, in the 100-sample run of
``make ac-mismatch-100`` before this repair and the 20-sample ac run at fast after it.
