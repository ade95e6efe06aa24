.. ----------------------------------------------------------------------------
.. sizing.rst
.. Ladder sizing model and its tables
.. ----------------------------------------------------------------------------

Sizing model
============

1. Model
--------

The sizing model is a nodal analysis of the whole filter in the frequency
domain. It holds the three ladder nodes (n1, nm, n3), the z node of each
VDTA inductor and VCM, to which every transconductor refers while every
capacitor returns to VSS. Each transconductor has its own gm, output
resistance, optional excess phase, white output noise of 4kT times its excess
factor times gm, and a third-order term. The model runs with
``python3 -m tonepass.ladder`` and needs numpy and scipy only.

The values that the model assumes beyond the element values of the ladder
are listed below.

==========================  =================================================
Quantity                    Value
==========================  =================================================
Output resistance           5 MOhm at every transconductor output
Excess noise factor         2.5 for every transconductor and the buffer
Third-order term            g3 = -gm/(8 Vov^2), square-law pair
Effective overdrive Vov     0.4 V in both L2 stages, 0.3 V elsewhere
nm parasitic                0.15 pF across L2 and 0.15 pF to VSS
VCM                         25 kOhm Thevenin with 50 pF to VSS
Buffer                      gain 0.86, gm 500 uS
Source                      10 kOhm, DC level taken from VCM
==========================  =================================================

The design case uses these values with a Gin of 120 uS, and the design case
with no nm leaves out the nm parasitic only. The ideal case has Gin equal to
Gs at 100 uS, lossless outputs, no nm parasitic and a buffer gain of 1. A
column headed f0 x gives the factor by which f0 is moved, with every
capacitor divided by it. The nm parasitic is not taken out of C2 or L2, so
the design sits 1.3% below the ideal f0 until it is trimmed.

The built filter does not keep Gs equal to Gl. The nm parasitic gives the design case 1.36 dB
of ripple against the prototype's 1.0 dB, and in the filter the ripple reached 1.44 dB at fast.
A stronger termination at either end flattens the band, but Gl sets the current in L2, so the
filter takes Gs near 123 uS against Gl's 100 uS, with Gin near 132 uS. In the model these give
0.97 dB of ripple and -50.9 dBc of IM3, and the same 123 uS put in Gl instead gives -48.5 dBc.
The design failure note "Ripple over mismatch at fast" gives the measurements.

IM3 is a third-order perturbation of the linear network. Each stage's product
current at 2f1 - f2 and 2f2 - f1 is formed from its own input phasors,
injected at its outputs and carried to OUT, where it is compared with the
nearer tone. The compressive sum adds the magnitudes of the stage products,
the complex sum adds their phasors, and the rows marked 0.2 V repeat both
sums with an effective overdrive of 0.2 V in every stage.

2. Results
----------

The tables below are the output of ``python3 -m tonepass.ladder``, from the
model with its default stage values.

::

   Passband, OUT over the source EMF (MHz, dB)
   case                    f0 x        f0       low      high      peak      gain   rej 0.5     rej 2
   ideal                    0.9     0.900     0.724     1.118     -6.02     -6.02      35.0      44.6
   ideal                    1.0     1.000     0.805     1.242     -6.02     -6.02      40.1      40.1
   ideal                    1.1     1.100     0.885     1.366     -6.02     -6.02      44.2      35.6
   design, no nm            1.0     1.000     0.806     1.241     -5.99     -5.99      39.9      39.9
   design                   0.9     0.889     0.720     1.097     -5.99     -6.10      34.6      45.9
   design                   1.0     0.987     0.799     1.219     -5.99     -6.10      39.7      41.3
   design                   1.1     1.086     0.879     1.341     -5.99     -6.10      43.8      36.6

   Noise over 0.5 to 2 MHz referred to the source (uVrms)
   source                  27 C     105 C
   source                   8.2       9.2
   Gin                     11.9      13.3
   Gs                      10.8      12.2
   L1 gmz                  39.0      43.8
   L1 gmx                  15.3      17.2
   L2 gmz                  15.5      17.4
   L2 gmx                  28.5      32.0
   L3 gmz                  53.2      59.7
   L3 gmx                  21.1      23.7
   Gl                      14.9      16.8
   VCM                     16.0      17.9
   buffer                  19.3      21.7
   total                   85.3      95.7

   Swing of two 12.5 mV tones at 0.95 and 1.05 MHz, larger tone and both tones (mV peak)
   node                tone x0.9  tone x1.0  tone x1.1  both x0.9  both x1.0  both x1.1
   n1                        7.9        6.3        6.4       14.0       12.6       10.9
   z1                       17.0       16.7       17.0       31.8       32.0       30.0
   nm                       34.6       22.9       28.9       57.9       41.0       47.0
   z2                       42.5       25.3       36.9       68.2       49.4       60.8
   n3                        7.1        7.1        6.8       14.2       13.8       13.4
   z3                       16.8       17.9       19.2       32.3       34.9       37.2
   n1 - nm                  41.1       22.0       26.5       63.6       41.0       45.4
   OUT                       6.1        6.1        5.8       12.2       11.9       11.5

   IM3 at OUT, worse product (dBc)
   stage                f0 x0.9   f0 x1.0   f0 x1.1
   Gin                    -76.3     -75.6     -75.4
   Gs                     -94.1     -95.0     -97.5
   L1 gmz                 -79.5     -79.6     -83.8
   L1 gmx                 -66.2     -64.4     -65.2
   L2 gmz                 -56.6     -63.7     -63.3
   L2 gmx                 -54.4     -59.6     -59.4
   L3 gmz                 -78.5     -79.5     -76.2
   L3 gmx                 -64.6     -63.5     -59.4
   Gl                     -91.6     -93.3     -92.5
   compressive sum        -47.1     -49.6     -49.7
   complex sum            -47.4     -51.2     -49.9
   0.2 V, compressive     -36.0     -39.7     -39.6
   0.2 V, complex         -36.2     -40.9     -39.8

The ideal ladder is the 1 dB Chebyshev band-pass (-6.02 dB, 0.805 and
1.242 MHz edges), and with losses, the 120 uS Gin, the 0.86 buffer and the
nm parasitic every case keeps at least 34.6 dB of rejection against the
specification's 30 dB. The noise referred to the source totals 85 uVrms at
27 C and 96 uVrms at 105 C against 150 uVrms, led by the gmz stages of L3 and
L1. The worse IM3 product with every stage compressive is -47.1 dBc at f0
x0.9, set mostly by the two L2 stages, against the specification's -40 dBc.
