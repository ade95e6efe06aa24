.. ----------------------------------------------------------------------------
.. mismatch.rst
.. Passband over mismatch at slow and fast
.. ----------------------------------------------------------------------------

==========================
1. Passband over mismatch
==========================

Every mismatch sample is trimmed on its own, at 27 C and 1.8 V, and then measured at its
corner. Each sample N runs with its own fixed seed, so a rerun repeats it. Both drawn
inductors are their extracted layouts (capacitance only, parallel units merged), and every
other block is the schematic.
Ripple is the highest in-band point over the deepest in-band dip, so the 1 dB Chebyshev
ripple of the ladder itself reads about 1 dB.

1.1 Twenty samples in sign-off
==============================

The 20 samples at slow and fast belong to the f0_mismatch row and to the project's gain,
rejection, ripple and supply rejection rows, and run in CI. The spread of the last sign-off
run is listed below, taken with ``python3 -m tonepass.spread build/signoff/tonepass/spec/ac``
and the figure names. Every run gave its figures, and no trim search stopped on a saturated
code.

========  ==================  =======  =======  =======  =======
Corner    Figure              Min      Mean     Sigma    Max
========  ==================  =======  =======  =======  =======
slow      f0 (MHz)            0.988    1.019    0.021    1.054
slow      gain (dB)           -7.09    -6.63    0.32     -5.96
slow      ripple (dB)         1.19     1.47     0.20     1.98
slow      rejection 0.5 MHz   35.6     36.7     0.6      38.2
slow      rejection 2 MHz     34.9     36.7     0.9      37.9
slow      noise (uVrms)       81.3     84.9     1.9      87.7
slow      PSRR (dB)           25.7     26.2     0.26     26.6
slow      trim code           12       13.2     0.62     14
fast      f0 (MHz)            1.007    1.027    0.013    1.053
fast      gain (dB)           -6.99    -6.59    0.27     -5.94
fast      ripple (dB)         1.77     2.00     0.18     2.43
fast      rejection 0.5 MHz   35.5     35.9     0.4      37.0
fast      rejection 2 MHz     35.3     36.7     0.7      37.9
fast      noise (uVrms)       127.2    132.0    2.5      135.8
fast      PSRR (dB)           28.9     29.4     0.23     29.8
fast      trim code           2        2.95     0.69     4
========  ==================  =======  =======  =======  =======

The f0_mismatch row is met at both corners, and so are the gain and both rejections. The
ripple row over mismatch is missed on 9 of the 40 samples, all of them at fast, where
the nominal ripple is 1.97 dB. The supply rejection row of 30 dB is missed on every sample.
The trim codes keep one code spare at the top at slow. The slow samples hold the ripple row
with little margin: a set of 40 other draws, made when a device was once added early in the
deck, missed it at slow too (2.13 dB), beside six misses at fast (design failure note
"AC-coupled input charged from VCM after power-up").

1.2 One hundred samples outside CI
==================================

The 100-sample runs at slow and fast are from the release before the reference and the input
changed, and were not run again. They were made outside CI, one corner at a time, with
``signoff sim signoff/tonepass.toml ac --corner fast --samples 100 -j 6`` and the same at slow
with ``-j 7``, and the spread was taken with ``python3 -m tonepass.spread`` on each run folder.
``make ac-mismatch-100`` runs both corners in one command.

========  ==================  =======  =======  =======  =======  =======
Corner    Figure              Samples  Min      Mean     Sigma    Max
========  ==================  =======  =======  =======  =======  =======
slow      f0 (MHz)            100      0.984    1.024    0.017    1.055
slow      gain (dB)           100      -7.34    -6.59    0.30     -5.92
slow      ripple (dB)         100      0.55     0.85     0.23     1.84
slow      rejection 0.5 MHz   100      40.0     42.0     0.9      43.7
slow      rejection 2 MHz     100      34.6     36.4     0.8      38.0
slow      noise (uVrms)       100      79.4     84.6     2.3      89.8
slow      trim code           100      11       12.59    0.62     14
fast      f0 (MHz)            99       0.967    0.986    0.011    1.017
fast      gain (dB)           99       -6.71    -6.04    0.24     -5.45
fast      ripple (dB)         99       0.98     1.26     0.19     2.10
fast      rejection 0.5 MHz   99       40.2     41.9     0.7      44.1
fast      rejection 2 MHz     99       37.4     38.7     0.5      40.0
fast      noise (uVrms)       99       122.9    129.0    2.6      136.1
fast      trim code           99       0        1.92     0.70     4
========  ==================  =======  =======  =======  =======  =======

At slow every sample met every row. At fast, sample 95 has 2.10 dB of ripple against the
2 dB of the ripple row, and sample 12 gave no figure: its witness read the threshold
0.394375616 V and then 0.394375617 V and stopped the run as a new mismatch sample. The witness
now allows 1 uV (design failure note "Witness took solver noise for a new sample"). Sample 12
was then run alone outside signoff, with ``python3 -m tonepass.filterbench ac`` on its run
folder's header and netlist, and gave f0 0.967 MHz, gain -5.91 dB, ripple 1.24 dB and
rejections of 40.6 and 39.6 dB at code 1, every figure within the ranges above and equal to
the same sample of the sign-off run. The table holds the other 99. No trim search stopped on a saturated code. The trim codes
run from 11 to 14 at slow and from 0 to 4 at fast. Code 15 is left spare at slow, and one
fast sample of 99 uses code 0, within half a step of the target.

1.3 The slow part's other two ends
==================================

The ac bench was run on 100 samples at ss_hot_low_supply and ss_cold_high_supply, where f0 is
lowest and highest, with ``make ac-mismatch-extremes``. The run went at low priority beside
the sign-off runs and was stopped before it reached ss_cold_high_supply, so that corner has no
samples yet. At ss_hot_low_supply 96 of the 100 samples gave their figures. Sample 27 gave
none: its session log stops after the second step of its trim search, with no error printed,
and it was not run again. Samples 86 to 88 were still running when the run was stopped. The
spread below was taken with ``python3 -m tonepass.spread
build/runs/ac_mismatch_extremes/spec/ac`` and the figure names.

==================  ==================  =======  =======  =======  =======  =======
Corner              Figure              Samples  Min      Mean     Sigma    Max
==================  ==================  =======  =======  =======  =======  =======
ss_hot_low_supply   f0 (MHz)            96       0.950    0.970    0.011    0.992
ss_hot_low_supply   gain (dB)           96       -8.70    -7.61    0.33     -6.77
ss_hot_low_supply   ripple (dB)         96       1.45     1.97     0.24     2.73
ss_hot_low_supply   rejection 0.5 MHz   96       34.8     35.7     0.4      36.9
ss_hot_low_supply   rejection 2 MHz     96       36.7     38.3     0.7      39.7
ss_hot_low_supply   noise (uVrms)       96       119.2    127.7    4.2      143.0
ss_hot_low_supply   PSRR (dB)           96       19.6     22.2     0.7      23.5
ss_hot_low_supply   trim code           96       12       13.16    0.64     15
==================  ==================  =======  =======  =======  =======  =======

f0 holds its row on every sample, with 0.050 MHz to spare at the lowest. The gain row is
missed on 59 of the 96 samples and the ripple row on 38, as the nominal run at that corner
misses the gain and sits at 1.99 dB of ripple. One sample (28) takes code 15, the top code,
1.57 % above the target. The rejections and the noise hold their rows on every sample.

1.4 Before the repairs
======================

The previous 100-sample runs, before the reference pair and the terminations were repaired,
gave f0 from 0.987 to 1.071 MHz at slow, a gain of -7.57 dB at slow sample 63, ripple up to
2.42 dB at fast, and two fast samples (59 and 88) whose trim search stopped on a saturated
code 0. The design failure notes "Beta-multiplier offset used up the trim range" and
"Ripple over mismatch at fast" give the causes and fixes.
