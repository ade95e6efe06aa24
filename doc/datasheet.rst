.. ----------------------------------------------------------------------------
.. datasheet.rst
.. Datasheet of the pilot-tone band-pass filter
.. ----------------------------------------------------------------------------

=======================================================
Tonepass: 1 MHz pilot-tone band-pass filter on SKY130
=======================================================

1. Description
==============

Tonepass selects a 1 MHz pilot tone for the receive monitor of an optical-link transceiver. It
is a sixth-order band-pass ladder, a third-order Chebyshev low-pass prototype with 1 dB of
ripple turned into a band-pass of 400 kHz ripple bandwidth at a 10 kOhm impedance level. Each
of its three inductors is one voltage differencing transconductance amplifier (VDTA) and one
grounded MIM capacitor, with L = CL/(gmx gmz). Transconductors wired as resistors terminate
both ends, so the signal path holds no resistor. A constant-gm beta multiplier on res_high_po
biases every transconductor, so the centre frequency follows 1/(R C), and a 4-bit geometric
trim, chosen once at 27 C, removes the process spread. A source follower drives the output.

IN is AC-coupled through a capacitive half divider to two input transconductors, so the
source's DC level may lie anywhere within 0.3 V of VCM and a large blocker stays within their
linear range. At power-up a switch shorts the divider's bias resistor while the VCM reference
bypasses its own filter, so the divider charges from the reference's replica and not from the
filtered VCM. A supply reset empties the reference's start-up timer whenever the supply
falls, so a ramp after a short supply cut starts the same bypass as the first power-up. VCM is
the gate voltage of a replica of the OTAs' input pair fed from the bias tree, referred to VSS,
and the bias carries a share of current that rises with temperature and a small supply
correction, so f0 at a fixed code holds over the supply and temperature range.

The three inductors (L2, cell ind_float, and L1 and L3, cell ind_ground) are drawn in Magic
with common-centroid input pairs and are simulated extracted in the filter. Every other block
is simulated on its transistor schematic with estimated wire loads.

2. Ports
========

The top cell ``tonepass`` (spice/tonepass.spice) has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IN
     - input
     - tone from a 10 kOhm source, AC-coupled by 2 pF; its DC level anywhere from VCM - 0.3 V
       to VCM + 0.3 V
   * - OUT
     - output
     - band-pass output, 0.22 V DC at tt and 0.21 to 0.27 V over the corners (out_dc_v of
       the function bench in the sign-off run, schematic with both inductors extracted),
       drives 2 pF
   * - VCM
     - output
     - the filter's reference, 0.71 to 0.85 V from VSS over the corners (vcm_ref bench and
       the inductor bias table), filtered by about 120 kOhm and 50 pF; drives gates only
   * - TRIM3 to TRIM0
     - input
     - static trim code, CMOS levels; the code is chosen at 27 C and 1.8 V, section 5

3. Operating conditions
=======================

Every figure of this datasheet is taken under the conditions below, at the five corners
of the sign-off, after trim.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.8 V typical, 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - Source
     - 10 kOhm, DC level at VCM (the input rows also at VCM - 0.3 V and VCM + 0.3 V)
   * - Load
     - 2 pF at OUT
   * - Power-up
     - a 10 us supply ramp from 0 V, at the first power-up (start-up rows) and after the
       supply was cut for 2, 5, 10 or 20 us (settle_restart)
   * - Corners
     - tt: tt, 1.8 V, 27 C. slow: ss, 1.62 V, -40 C, resistors and MIM high. fast: ff,
       1.98 V, 105 C, resistors and MIM low. ss_cold_high_supply: ss, 1.98 V, -40 C,
       resistors and MIM high. ss_hot_low_supply: ss, 1.62 V, 105 C, resistors and MIM high
   * - Trim
     - code chosen at 27 C and 1.8 V on each corner's process and passives, aimed at
       1.000 MHz

4. Electrical characteristics
=============================

The table below is written by ``make results`` from the sign-off run. Each row is the
specification's or the project's own, with its limit, and the mismatch columns give the worst
of 20 fixed-seed samples, each trimmed on its own.

.. results begin

Figures from ``signoff run signoff/tonepass.toml``, with the inductors ind_float and ind_ground extracted (capacitance only, parallel units merged) in the filter and every other block on its schematic. The model rows are the Verilog-A model's, with its
parameters measured on the same netlists. An empty cell was not run or not measured.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - ss_cold_high_supply
     - ss_hot_low_supply
     - slow mismatch
     - fast mismatch
     - Unit
     - Source
   * - f0
     - 0.9 to 1.1
     - 0.9809
     - 1.015
     - 1.032
     - 1.02
     - 0.9661
     -
     -
     - MHz
     - schematic, inductors extracted
   * - f0_mismatch
     - 0.9 to 1.1
     -
     -
     -
     -
     -
     - 1.054
     - 1.053
     - MHz
     - schematic, inductors extracted
   * - f0_stretch
     - 0.95 to 1.05 (stretch)
     - 0.9809
     - 1.015
     - 1.032
     - 1.02
     - 0.9661
     -
     -
     - MHz
     - schematic, inductors extracted
   * - gain
     - -7.5 to -4.5
     - -6.557
     - -6.603
     - -6.581
     - -6.453
     - -7.603
     -
     -
     - dB
     - schematic, inductors extracted
   * - reject_500k
     - at least 30
     - 35.71
     - 36.74
     - 36.02
     - 36.76
     - 35.65
     -
     -
     - dB
     - schematic, inductors extracted
   * - reject_2m
     - at least 30
     - 38.71
     - 37
     - 36.55
     - 36.86
     - 38.51
     -
     -
     - dB
     - schematic, inductors extracted
   * - noise
     - at most 150
     - 105.9
     - 84.73
     - 132
     - 84.61
     - 127.5
     -
     -
     - uV
     - schematic, inductors extracted
   * - im3
     - at most -40
     - -47.12
     - -50.12
     - -45.95
     - -53.03
     - -34.17
     -
     -
     - dBc
     - schematic, inductors extracted
   * - im3_stretch
     - at most -46 (stretch)
     - -47.12
     - -50.12
     - -45.95
     - -53.03
     - -34.17
     -
     -
     - dBc
     - schematic, inductors extracted
   * - function_tt
     - -7.5 to -4.5
     - -7.123
     -
     -
     -
     -
     -
     -
     - dB
     - schematic, inductors extracted
   * - function
     - -7.5 to -4.5
     - -7.123
     - -7.057
     - -7.146
     - -6.885
     - -8.017
     -
     -
     - dB
     - schematic, inductors extracted
   * - stability
     - at most -40
     - -57.81
     - -61.95
     - -55.78
     - -60.38
     - -56.52
     -
     -
     - dB
     - schematic, inductors extracted
   * - power
     - at most 1.2
     - 1.106
     -
     -
     -
     -
     -
     -
     - mW
     - schematic, inductors extracted
   * - settle
     - at most 20
     - 12.25
     - 16.09
     - 12.03
     - 14.76
     - 13.35
     -
     -
     - us
     - schematic, bias blocks and their loads
   * - startup
     - at most 1
     - 0.008563
     - 0.01037
     - 0.0009418
     - 0.01012
     - 0.0035
     -
     -
     - %
     - schematic, bias blocks and their loads
   * - model_f0
     - at most 2
     - 0.00309
     - 0.03425
     - 0.01643
     - 0.001575
     - 0.09912
     -
     -
     - %
     - model
   * - gain_mismatch
     - -7.5 to -4.5
     -
     -
     -
     -
     -
     - -7.089
     - -6.987
     - dB
     - schematic, inductors extracted
   * - reject_500k_mismatch
     - at least 30
     -
     -
     -
     -
     -
     - 35.64
     - 35.52
     - dB
     - schematic, inductors extracted
   * - reject_2m_mismatch
     - at least 30
     -
     -
     -
     -
     -
     - 34.94
     - 35.32
     - dB
     - schematic, inductors extracted
   * - ripple_mismatch
     - at most 2
     -
     -
     -
     -
     -
     - 1.984
     - 2.434
     - dB
     - schematic, inductors extracted
   * - ripple
     - at most 2
     - 1.631
     - 1.398
     - 1.973
     - 1.463
     - 1.989
     -
     -
     - dB
     - schematic, inductors extracted
   * - im3_neighbour
     - at most -40
     - -53.05
     - -43.58
     - -50.03
     - -46.53
     - -34.42
     -
     -
     - dBc
     - schematic, inductors extracted
   * - psrr
     - at least 30
     - 28.65
     - 26.29
     - 29.4
     - 29.11
     - 22.4
     -
     -
     - dB
     - schematic, inductors extracted
   * - psrr_mismatch
     - at least 30
     -
     -
     -
     -
     -
     - 25.73
     - 28.88
     - dB
     - schematic, inductors extracted
   * - psrr_goal
     - at least 40 (stretch)
     - 28.65
     - 26.29
     - 29.4
     - 29.11
     - 22.4
     -
     -
     - dB
     - schematic, inductors extracted
   * - input_low_gain
     - -7.5 to -4.5
     - -6.557
     - -6.603
     - -6.581
     - -6.453
     - -7.603
     -
     -
     - dB
     - schematic, inductors extracted
   * - input_high_gain
     - -7.5 to -4.5
     - -6.557
     - -6.603
     - -6.581
     - -6.453
     - -7.603
     -
     -
     - dB
     - schematic, inductors extracted
   * - blocker
     - -1 to 1
     - -0.03858
     - -0.1676
     - -0.04095
     - -0.1735
     - 0.06344
     -
     -
     - dB
     - schematic, inductors extracted
   * - blocker_product
     - at most -40 (stretch)
     - -28.5
     - -29.47
     - -26.12
     - -28.53
     - -32.38
     -
     -
     - dBc
     - schematic, inductors extracted
   * - settle_input
     - at most 20
     - 11.27
     - 14.31
     - 11.78
     - 12.67
     - 12.1
     -
     -
     - us
     - schematic, inductors extracted
   * - settle_restart
     - at most 20
     - 12.17
     - 12.99
     - 11.76
     - 11.97
     - 12
     -
     -
     - us
     - schematic, inductors extracted
   * - drift_supply
     - at most 1
     - 0.4473
     - 0.7211
     - 0.2916
     -
     -
     -
     -
     - %
     - schematic, inductors extracted
   * - drift_temp
     - at most 6
     - 0.2927
     - 4.357
     - 3.771
     -
     -
     -
     -
     - %
     - schematic, inductors extracted
   * - model_gain
     - -7.5 to -4.5
     - -6.526
     - -6.586
     - -6.541
     - -6.43
     - -7.553
     -
     -
     - dB
     - model
   * - model_ripple
     - at most 2
     - 1.612
     - 1.41
     - 1.909
     - 1.453
     - 2.021
     -
     -
     - dB
     - model

.. results end

Three rows of the specification are missed at ss_hot_low_supply: im3, gain and function
(section 9). The im3 row is missed on the slow part at 105 C over the whole supply range, and
the sign-off measures it at 1.62 V (-34.2 dBc). The input rows hold the source's DC level 0.3 V
below and above VCM, and since IN is AC-coupled they read the gain row's own figure at every
corner. The blocker row is the change of the 1 MHz tone's gain beside a 250 mVpp blocker at 2
MHz, and blocker_product the in-band product at 1.125 MHz of a 2.125 MHz blocker. The drift
rows hold the code chosen at 27 C and 1.8 V and move the supply from 1.62 to 1.98 V and the
temperature from -40 to 105 C on each process with its passives.

The drawn inductors, extracted, meet their own loss rows (100/Q at 1 MHz within 0.67 %) at
every corner but one, from ``signoff run signoff/ind_float.toml`` and ``signoff run
signoff/ind_ground.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 16 14

   * - Inductor, loss (%)
     - tt
     - slow
     - fast
     - ss_cold_high_supply
     - ss_hot_low_supply
   * - ind_float (L2)
     - -0.165
     - +0.095
     - -0.371
     - -0.069
     - +0.386
   * - ind_ground (L1, L3)
     - -0.174
     - +0.224
     - not measured
     - -0.044
     - +0.529

At fast the grounded inductor's block bench finds a second operating point of the cell, with
z near the supply; the filter itself has its intended operating point there (section 9).

The power row is the specification's, at tt alone. The function bench of the sign-off run
gives the supply power at every corner: 1.11, 0.95, 1.20, 1.14 and 1.54 mW at tt, slow, fast,
ss_cold_high_supply and ss_hot_low_supply (schematic, both inductors extracted). The bias
raises every tree current with temperature to hold gm, by 1.68 times at ss_hot_low_supply,
where the power passes the 1.2 mW of the specification's typical point.

5. Trim
=======

The four trim pins select the bias of every transconductor through a geometric tree of
cascaded switched mirrors, with steps near 4.7 % that rise with the code. The code is chosen
once, at 27 C and 1.8 V, as the one whose f0 lies nearest 1.000 MHz. The bias carries the
temperature and supply compensation, so f0 at a fixed code drifts about evenly either side of
its value at 27 C and 1.8 V, and the target is the middle of the band. In the sign-off run the
search chose codes 8, 13, 3, 13 and 13 at tt, slow, fast, ss_cold_high_supply and
ss_hot_low_supply.

The table below gives f0 at every code at 27 C and 1.8 V on each process with its passives,
from ``make trim-span`` (the span bench, schematic with both inductors extracted). The model's
own code sweep was not run again for this release.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt (MHz)
     - slow (MHz)
     - fast (MHz)
   * - 0
     - 0.681
     - 0.536
     - 0.890
   * - 1
     - 0.710
     - 0.559
     - 0.927
   * - 2
     - 0.742
     - 0.585
     - 0.967
   * - 3
     - 0.776
     - 0.613
     - 1.010
   * - 4
     - 0.813
     - 0.643
     - 1.056
   * - 5
     - 0.851
     - 0.674
     - 1.103
   * - 6
     - 0.893
     - 0.708
     - 1.155
   * - 7
     - 0.936
     - 0.744
     - 1.209
   * - 8
     - 0.981
     - 0.780
     - 1.264
   * - 9
     - 1.029
     - 0.820
     - 1.323
   * - 10
     - 1.079
     - 0.861
     - 1.384
   * - 11
     - 1.131
     - 0.904
     - 1.448
   * - 12
     - 1.186
     - 0.950
     - 1.514
   * - 13
     - 1.242
     - 0.997
     - 1.581
   * - 14
     - 1.300
     - 1.045
     - 1.650
   * - 15
     - 1.358
     - 1.094
     - 1.718

The trim spans 1.995, 2.042 and 1.930 (code 15 over code 0) at tt, slow and fast, with its
largest step 4.92, 5.07 and 4.68 % (trim-span run), against the specification's steps near
3.5 % spanning about +-28 %. The open list keeps this departure.

6. Typical curves
=================

The plots below are made by ``make datasheet`` (tonepass/datasheet.py) from the sign-off run,
the trim-span run and the model's code sweep. Each names its run and netlist in its caption.
All transistor curves are from the schematic netlists with both inductors extracted.

.. figure:: images/response.png

   Response from 0.2 to 5 MHz at tt, slow and fast, each at its own trim code, with the range
   of the 20 mismatch samples at slow and at fast shaded (ac bench of the sign-off run).

.. figure:: images/noise.png

   Output noise density over the integration band at tt, slow and fast (ac bench). Referred
   to the midband gain and integrated from 0.5 to 2 MHz it gives 105.9, 84.7 and 132.0 uV.

.. figure:: images/im3_spectrum.png

   Output spectrum at slow, code 13, for two 25 mVpp tones at 0.95 and 1.05 MHz (im3 bench, the
   last 20 us of the record), in dB against the larger tone. The im3 bench refers each product
   to its nearer tone and prints -50.1 dBc.

.. figure:: images/startup.png

   Power-up at tt from a 10 us supply ramp (function bench): the supply, VCM, OUT and the
   supply current. The burst starts at 40 us.

.. figure:: images/trim.png

   f0 at every trim code at 27 C and 1.8 V on each process, transistors (trim-span run), with
   the target and the limits.

7. Behavioural model
====================

A Verilog-A model of the filter, model/tonepass.va, compiled with OpenVAF by ``make model``,
holds the ladder's nodal equations with each stage's transconductance, excess delay,
third-order term, conductances and capacitances, each inductor as L = cz/(gx gz), the VCM
reference and the buffer. "Behavioural model" gives its equations, how the model bench
measures its parameters on the transistors at each corner and code, and its sweeps.

The table below compares the model with the transistors at the sign-off's corners and codes
(model bench of the sign-off run, schematic with both inductors extracted).

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - tt
     - slow
     - fast
     - ss_cold_high_supply
     - ss_hot_low_supply
   * - f0, transistors / model (MHz)
     - 0.98086 / 0.98083
     - 1.01527 / 1.01562
     - 1.03193 / 1.03176
     - 1.02033 / 1.02034
     - 0.96614 / 0.96518
   * - f0 error of the model (%)
     - -0.003
     - +0.034
     - -0.017
     - +0.002
     - -0.099
   * - Ripple, transistors / model (dB)
     - 1.63 / 1.61
     - 1.40 / 1.41
     - 1.97 / 1.91
     - 1.46 / 1.45
     - 1.99 / 2.02
   * - Gain, transistors / model (dB)
     - -6.56 / -6.53
     - -6.60 / -6.59
     - -6.58 / -6.54
     - -6.45 / -6.43
     - -7.60 / -7.55

The model's sweeps run outside sign-off. ``make model-drift`` holds the code chosen at 27 C and
1.8 V and moves the supply and the temperature at each process, beside the transistors' drift
bench. The model lies within 0.05 % of the transistors at every point, and both give the
figures below ("Behavioural model", section 3).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Drift at a fixed code, model / transistors
     - tt (code 8)
     - ss (code 13)
     - ff (code 3)
   * - Supply, 1.62 to 1.98 V (%)
     - 0.44 / 0.45
     - 0.70 / 0.72
     - 0.28 / 0.29
   * - Temperature, -40 to 105 C (%)
     - 0.27 / 0.29
     - 4.39 / 4.36
     - 3.72 / 3.77

The model's sweeps over the codes and of IM3 against tone amplitude and spacing were taken on
the earlier top level, where one Gin took IN at its gates and vcm_ref was a supply divider,
and were not taken again for this release.

8. Drawn core
=============

The floating inductor ind_float (one ota_diso, one ota_sido, CL2 and its shunt resistor) and
the grounded inductor ind_ground (four ota_diso, six ota_sido, CL and its shunt resistor) are
each drawn by one Magic Tcl script, layout/ind_float.tcl and layout/ind_ground.tcl, which share
the procedures of layout/units.tcl. Pair A, pair B, the tails and the bias diodes of each OTA
are common-centroid or interdigitated with dummies at the row ends, inside one guard ring per
OTA, and each CL is an array of equal MIM units over the OTAs' routing. A shunt of
res_high_po_0p35 units from the capacitor node to VSS sets each inductor's loss, since its
term follows 1/(R C) and so balances the OTAs' own loss, which is highest at ss_hot_low_supply.
The sign-off extracts each cell with capacitance only, and the filter simulates that
extraction with its parallel units merged (``make extracted``). Each cell's own configuration
checks DRC, LVS and its loss row, and a planted fault in each must fail LVS: a crossed gate
in a common-centroid pair of ind_float, and CL's top plates left off z in ind_ground.

.. figure:: images/ind_float_layout.png

   The drawn floating inductor (``make picture``).

.. figure:: images/ind_ground_layout.png

   The drawn grounded inductor (``make picture``).

9. Sign-off and open items
==========================

The sign-off is ``signoff run`` on each configuration in signoff/: tonepass.toml (every row
above, at the five corners, with 20 mismatch samples at slow and fast), ind_float.toml and
ind_ground.toml (the drawn inductors). Only a last line of SIGNOFF PASS is signed off. Four
faults are planted in copies of the project, each of which must make a row fail: the second
Gin copy's input on VCM (the model's gain row), the buffer's tree output entered with ten times
its copies (the supply power row), and one layout slip in each drawn inductor (LVS). The
first cannot be judged while the model's gain row fails at ss_hot_low_supply without it.

Not every binding row of the specification is met. At ss_hot_low_supply, the slow part at 105 C
and 1.62 V, im3 reads -34.2 dBc, the gain -7.60 dB and the 1 MHz tone -8.02 dB, and the
project's own rows there (the IM3 at the neighbour code, the input rows and the model's rows)
miss with them. The im3 miss holds on the slow part at 105 C at every supply, with -34.3 dBc at
1.8 V and -34.7 dBc at 1.98 V (im3 bench outside CI, "Crossings", section 1.4, schematic with
both inductors extracted); the sign-off measures it at 1.62 V. The project's supply rejection
row of 30 dB is missed at every corner (22.4 to 29.4 dB), the ripple over mismatch on 9 of 40
samples (worst 2.43 dB), and the grounded inductor's loss is not measured at fast. Each is
listed with its analysis and attempts in signoff/pending and in "Rows and goals still missed",
with the project's goals (supply rejection of 40 dB, the blocker product of -40 dBc, the IM3
stretch and the noise at fast) and the parts not built yet: automatic tuning, power-down and
the whole macro's layout.
