.. ----------------------------------------------------------------------------
.. goals.rst
.. Design goals still missed, with their attempts
.. ----------------------------------------------------------------------------

=====================
1. Goals still missed
=====================

Every binding row of the specification is met at every corner. The goals below are the IM3
stretch row, which gates nothing and is missed at slow, and the project's own goals, tighter
than the specification or taken from the review, and each is listed in
``signoff/pending`` with its best figure. Each attempt below names the run that judged it. All
runs are on the schematic netlists with the drawn floating inductor ind_float extracted, with
no mismatch unless a sample count is given.

1.1 IM3 stretch at slow
=======================

The stretch row of -46 dBc is missed at slow, where code 13 gives -44.4 dBc in the sign-off run
(code 12, the neighbour, -52.5 dBc). An ideal 3.22 mH in place of ind_float gave -49.5 against
-43.0 dBc at slow code 13 in a fixed-code deck, so L2 limits it. Its swing falls with more gmz
and less gmx at the same product, which the two attempts below tried.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 30

   * - L2 bias (copies)
     - im3 tt / slow / fast (dBc)
     - neighbour tt / slow / fast (dBc)
     - noise tt / slow / fast (uV)
     - ind_float loss (%)
     - Outcome
   * - 30 / 13 (kept)
     - -50.9 / -44.4 / -47.8
     - -53.9 / -52.5 / -40.6
     - 104.5 / 84.4 / 128.7
     - -0.008 / +0.308 / -0.348
     - every row met
   * - 36 / 11
     - -55.1 / -48.6 / -43.7
     - -44.9 / -51.6 / -37.6
     - 102.9 / 83.2 / 126.7
     - +0.008 / +0.307 / -0.325
     - taken back: the fast neighbour misses the -40 dBc row
   * - 33 / 12
     - not run / -45.7 / -46.2
     - not run / -54.5 / -39.4
     - not run
     - not run
     - taken back: the fast neighbour misses the -40 dBc row

Moving L2 towards more gmz gains IM3 at slow code 13 and loses it at fast code 1 at every pair
run, so no bias pair near the present one meets both. The ac and im3 benches were run with
``signoff sim signoff/tonepass.toml ac im3 --corner tt,slow,fast --samples 0``, and the loss with
``signoff run signoff/ind_float.toml``, with the bench's bias currents set to each pair's tree
currents. The ind_float bench, fed each pair's tree currents at code 8 and tt, reads 4.156, 4.160 and
4.135 mH for 30/13, 36/11 and 33/12.

1.2 Noise at fast
=================

The noise at fast is 128.7 uV in the sign-off run against the project's goal of 125 uV (the
specification's limit is 150 uV). L1, L2 and L3 give 54, 67 and 79 uV of it. The L2 bias of
36 and 11 copies (section 1.1) gave 126.7 uV and was taken back for its IM3 at fast.

1.3 Other goals
===============

The goals below have had no design attempt yet. Their figures are from the runs named in the
open list.

* **Ripple over 100 samples at fast.** Sample 95 of 100 has 2.10 dB against 2 dB. The one
  attempt so far, the stronger terminations of "Ripple over mismatch at fast", took
  the worst of 100 fast samples from 2.42 to 2.10 dB.
* **OTA excess noise.** The OTAs' input noise is 5.3 times 4kT/gm (ota_diso) against the
  budget's 2.5, so L1 and L3 use the budget's 400 uS fallback for gmz.
* **Trim step.** The largest step is 4.73, 4.90 and 4.55 % at tt, slow and fast against about
  4 %.
* **Supply sensitivity.** f0 rises with the supply because VCM at 0.55 VDD moves the
  uncascoded tails, and misses its row at the crossing ss_cold_high_supply. The model's sweep
  over supply and temperature gives its size at each process (Behavioural model, section 3).

1.4 Met in this release
=======================

The buffer's bias diode was one 4/1 unit against a 27-unit sink, outside the rule that a
mirror's diode is at least four units with a ratio of eight or less. It is now four units
against 32, with the tree's buffer output raised from 10 to 34 copies, and the buffer carries
33.1, 30.4 and 35.1 uA at tt, slow and fast from the tree's code 8 and tt current
(``signoff sim signoff/tonepass.toml buffer --corner tt,slow,fast``, schematic). The sink's gate filter is unchanged, its pole at 74, 62 and 90 kHz. The sign-off
figures with this buffer are in the datasheet.
