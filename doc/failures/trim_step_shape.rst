.. ----------------------------------------------------------------------------
.. trim_step_shape.rst
.. Trim steps shrank with code on the new OTAs
.. ----------------------------------------------------------------------------

===========================================
Trim steps shrank with code on the new OTAs
===========================================

**Case.** With the re-entered OTAs the trim's f0 steps fell from 4.1 % at the low codes to
2.8 % at the top, and the span from code 0 to code 15 was 1.67 at tt and 1.63 at fast against
1.81 needed. The bias_trim bench had shown a span of 2.37, because its f0 stand-in was a lone
8/1 diode in weak inversion at the corner's temperature, whose gm goes as I^0.87.

**Cause.** In the linearised pairs pair B's current is subtracted, so the OTAs' gm goes as
I^0.63 at the low codes and I^0.40 at the high ones, and a geometric current trim gives
shrinking f0 steps.

**Fix.** The trim ratio rose from 1.07 to 1.12 a step and an untrimmed share of about 0.3 of
the code-8 current now enters the reference directly, which makes the current steps grow with
code. The MSB stage ratio was set to 46/19 to even the step from code 7 to 8. The bias_trim
bench now takes its f0 from the gm of real OTA cells at 27 C and 1.8 V. The span is 1.93,
1.99 and 1.86 at tt, slow and fast on that bench, and the largest step is 4.9 % at slow, above
the 4 % of the plan, as the open list says.

**Source.** The bias_trim bench on the schematic netlists at tt, slow and fast
(``make bias-trim``), and the span bench on the whole filter (``make trim-span``).
