.. ----------------------------------------------------------------------------
.. ringdown_reference.rst
.. Ringdown read from a reference taken during start-up
.. ----------------------------------------------------------------------------

=====================================================
Ringdown read from a reference taken during start-up
=====================================================

**Case.** The first function run at tt gave a ringdown of -16.8 dB against -40, while the
output 20 to 30 us after the burst moved by only 16 uV peak to peak.

**Cause.** The bench took its reference level from a quiet window 10 to 20 us after the
supply ramp, while the ladder was still settling from power-up by about 1 mV. The tail was
then read against a level that the output never returned to, so a settled DC level counted
as ringing.

**Fix.** The quiet window is now 30 to 40 us after the start of the ramp, the burst runs
from 40 to 80 us, and the ringdown takes each window about its own mean. The difference of
the DC level before and after the burst is printed apart as dc_shift_mv, so that it stays
visible. The tt run then gave -56 dB with a DC shift of 0.02 mV.

**Source.** Every figure here comes from the schematic netlists, in the function bench at tt (``signoff sim signoff/tonepass.toml function --corner tt``), before and after the fix.
