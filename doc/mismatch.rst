.. ----------------------------------------------------------------------------
.. mismatch.rst
.. Passband over mismatch at slow and fast
.. ----------------------------------------------------------------------------

==========================
1. Passband over mismatch
==========================

Every mismatch sample is trimmed on its own, at 27 C and 1.8 V, and then measured at its
corner. Each sample N runs with its own fixed seed, so a rerun repeats it. The floating
inductor is the extracted layout (capacitance only) and every other block is the schematic.
Ripple is the highest in-band point over the deepest in-band dip, so the 1 dB Chebyshev
ripple of the ladder itself reads about 1 dB.

1.1 Twenty samples in sign-off
==============================

The 20 samples at slow and fast belong to the f0_mismatch row and to the project's gain,
rejection and ripple rows, and run in CI. The spread of the last sign-off run is listed below,
taken with ``python3 -m tonepass.spread build/signoff/tonepass/spec/ac`` and the figure names.
Every run gave its figures, and no trim search stopped on a saturated code.

========  ==================  =======  =======  =======  =======
Corner    Figure              Min      Mean     Sigma    Max
========  ==================  =======  =======  =======  =======
slow      f0 (MHz)            0.987    1.028    0.021    1.062
slow      gain (dB)           -7.30    -6.68    0.29     -6.07
slow      ripple (dB)         0.72     1.10     0.25     1.67
slow      rejection 0.5 MHz   40.7     43.0     0.9      44.8
slow      rejection 2 MHz     34.9     36.9     1.1      39.0
slow      trim code           11       12.45    1.1      15
fast      f0 (MHz)            0.957    0.982    0.017    1.012
fast      gain (dB)           -6.56    -6.09    0.25     -5.56
fast      ripple (dB)         1.36     1.67     0.21     2.17
fast      rejection 0.5 MHz   40.8     42.3     1.1      44.2
fast      rejection 2 MHz     38.4     39.7     0.8      41.0
fast      trim code           0        1.8      1.5      5
========  ==================  =======  =======  =======  =======

The f0_mismatch row is met at both corners, and so are gain and both rejections. The ripple
row of 2 dB is missed by fast samples 2, 14 and 19 (2.17, 2.06 and 2.07 dB), as the open list
says. One slow sample needs code 15 and four fast samples code 0, each within half a step of the
target, so the trim range has little left at either end once process and mismatch add.

1.2 One hundred samples outside CI
==================================

The 100-sample runs were made outside CI. At slow, all 100 samples ran with
``signoff sim signoff/tonepass.toml ac --corner slow,fast --samples 100 -j 3`` (stopped once
slow was complete), and the spread was taken with ``python3 -m tonepass.spread`` on its run
folder. At fast, ``signoff sim signoff/tonepass.toml ac --corner fast --samples 100 -j 8`` had
finished 36 samples when these figures were taken, so the fast spread below holds 36 samples,
not 100. ``make ac-mismatch-100`` runs both corners in one command.

========  ==================  =======  =======  =======  =======  =======
Corner    Figure              Samples  Min      Mean     Sigma    Max
========  ==================  =======  =======  =======  =======  =======
slow      f0 (MHz)            100      0.987    1.030    0.020    1.071
slow      gain (dB)           100      -7.57    -6.70    0.31     -5.68
slow      ripple (dB)         100      0.72     1.15     0.24     1.77
slow      rejection 0.5 MHz   100      40.7     43.1     1.0      45.3
slow      rejection 2 MHz     100      34.8     36.8     1.0      39.1
slow      noise (uVrms)       100      80.1     87.4     2.2      93.5
slow      trim code           100      11       12.29    0.94     15
fast      f0 (MHz)            36       0.956    0.978    0.016    1.012
fast      gain (dB)           36       -6.66    -6.13    0.25     -5.56
fast      ripple (dB)         36       1.36     1.68     0.24     2.42
fast      rejection 0.5 MHz   36       40.8     42.1     1.0      44.3
fast      rejection 2 MHz     36       38.4     39.8     0.7      41.0
fast      trim code           36       0        1.58     1.46     5
========  ==================  =======  =======  =======  =======  =======

No run failed and no trim search stopped on a saturated code. f0 stays within 0.9 to 1.1 MHz
in every sample. Slow sample 63 has a midband gain of -7.57 dB, outside the -7.5 dB limit, and
the fast ripple reaches 2.42 dB, so both the gain and the ripple over mismatch are open items.
At slow one sample of 100 needs code 15.
