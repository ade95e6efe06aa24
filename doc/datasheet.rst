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

The floating inductor (L2, cell ind_float) is drawn in Magic with common-centroid input pairs
and is simulated extracted in the filter. Every other block is simulated on its transistor
schematic with estimated wire loads.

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
     - tone, DC at VCM, from a 10 kOhm source; drives a gate only
   * - OUT
     - output
     - band-pass output, 0.405 V DC at tt (buffer bench on its schematic), drives 2 pF
   * - VCM
     - output
     - 0.55 VDD from a res_high_po divider with 50 pF, the reference for the source's DC level
   * - TRIM3 to TRIM0
     - input
     - static trim code, CMOS levels; the code is chosen at 27 C and 1.8 V, section 5

3. Operating conditions
=======================

Every figure of this datasheet is taken under the conditions below, at the three corners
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
     - 10 kOhm, tone at VCM
   * - Load
     - 2 pF at OUT
   * - Corners
     - tt: tt, 1.8 V, 27 C. slow: ss, 1.62 V, -40 C, resistors and MIM high. fast: ff,
       1.98 V, 105 C, resistors and MIM low
   * - Trim
     - code chosen at 27 C and 1.8 V on each corner's process and passives, aimed at
       0.982 MHz

4. Electrical characteristics
=============================

The table below is written by ``make results`` from the sign-off run. Each row is the
specification's or the project's own, with its limit, and the mismatch columns give the worst
of 20 fixed-seed samples, each trimmed on its own.

.. results begin

Figures from ``signoff run signoff/tonepass.toml``, with ind_float extracted (capacitance only) and every other block on its schematic. The model rows are the Verilog-A model's, with its
parameters measured on the same netlists. An empty cell was not run or not measured.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - slow mismatch
     - fast mismatch
     - Unit
     - Source
   * - f0
     - 0.9 to 1.1
     - 0.994
     - 1.047
     - 0.9893
     -
     -
     - MHz
     - schematic, extracted core
   * - f0_mismatch
     - 0.9 to 1.1
     -
     -
     -
     - 1.055
     - 0.967
     - MHz
     - schematic, extracted core
   * - f0_stretch
     - 0.95 to 1.05 (stretch)
     - 0.994
     - 1.047
     - 0.9893
     -
     -
     - MHz
     - schematic, extracted core
   * - gain
     - -7.5 to -4.5
     - -6.308
     - -6.602
     - -6.039
     -
     -
     - dB
     - schematic, extracted core
   * - reject_500k
     - at least 30
     - 41.5
     - 43.26
     - 42.12
     -
     -
     - dB
     - schematic, extracted core
   * - reject_2m
     - at least 30
     - 38.01
     - 35.37
     - 38.57
     -
     -
     - dB
     - schematic, extracted core
   * - noise
     - at most 150
     - 104.5
     - 84.43
     - 128.7
     -
     -
     - uV
     - schematic, extracted core
   * - im3
     - at most -40
     - -50.93
     - -44.41
     - -47.83
     -
     -
     - dBc
     - schematic, extracted core
   * - im3_stretch
     - at most -46 (stretch)
     - -50.93
     - -44.41
     - -47.83
     -
     -
     - dBc
     - schematic, extracted core
   * - function_tt
     - -7.5 to -4.5
     - -6.311
     -
     -
     -
     -
     - dB
     - schematic, extracted core
   * - function
     - -7.5 to -4.5
     - -6.311
     - -6.712
     - -6.062
     -
     -
     - dB
     - schematic, extracted core
   * - stability
     - at most -40
     - -59.73
     - -64.22
     - -57.35
     -
     -
     - dB
     - schematic, extracted core
   * - power
     - at most 1.2
     - 0.9831
     -
     -
     -
     -
     - mW
     - schematic, extracted core
   * - settle
     - at most 20
     - 11.05
     - 14.81
     - 10.62
     -
     -
     - us
     - schematic, extracted core
   * - startup
     - at most 1
     - 0.00264
     - 0.003737
     - 5.14e-05
     -
     -
     - %
     - schematic, extracted core
   * - model_f0
     - at most 2
     - 0.01194
     - 0.00252
     - 0.02451
     -
     -
     - %
     - model
   * - gain_mismatch
     - -7.5 to -4.5
     -
     -
     -
     - -7.152
     - -6.586
     - dB
     - schematic, extracted core
   * - reject_500k_mismatch
     - at least 30
     -
     -
     -
     - 40.32
     - 40.17
     - dB
     - schematic, extracted core
   * - reject_2m_mismatch
     - at least 30
     -
     -
     -
     - 34.92
     - 37.75
     - dB
     - schematic, extracted core
   * - ripple_mismatch
     - at most 2
     -
     -
     -
     - 1.444
     - 1.757
     - dB
     - schematic, extracted core
   * - ripple
     - at most 2
     - 0.8155
     - 0.5983
     - 1.078
     -
     -
     - dB
     - schematic, extracted core
   * - im3_neighbour
     - at most -40
     - -53.87
     - -52.55
     - -40.61
     -
     -
     - dBc
     - schematic, extracted core
   * - model_gain
     - -7.5 to -4.5
     - -6.269
     - -6.569
     - -5.985
     -
     -
     - dB
     - model
   * - model_ripple
     - at most 2
     - 0.817
     - 0.6116
     - 1.066
     -
     -
     - dB
     - model

.. results end

The drawn floating inductor, extracted, meets its own loss row (100/Q at 1 MHz within
0.67 %) with -0.008, +0.308 and -0.348 % at tt, slow and fast, from ``signoff run
signoff/ind_float.toml``. Both sign-off configurations end SIGNOFF PASS. The IM3 stretch row
is printed and gates nothing, and its miss at slow is one of the project's open goals
(section 9).

5. Trim
=======

The four trim pins select the bias of every transconductor through a geometric tree of
cascaded switched mirrors, with steps near 4.7 % that rise with the code. The code is chosen
once, at 27 C and 1.8 V, as the one whose f0 lies nearest 0.982 MHz. That target sits below
1 MHz because f0 rises from its value at 27 C and 1.8 V towards the slow corner. In the
sign-off run the search chose codes 8, 13 and 2 at tt, slow and fast, and f0 at the slow
corner lay 4.6 % above its value at 27 C and 1.8 V (1.047 against 1.001 MHz), at the fast
corner 0.3 % above (0.989 against 0.986 MHz).

The table below gives f0 at every code at 27 C and 1.8 V on each process with its passives.
The transistor figures are from ``make trim-span`` (the span bench, schematic with ind_float
extracted) and the model figures from ``make model-sweeps`` (the model_codes bench).

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Code
     - tt, transistors (MHz)
     - tt, model (MHz)
     - slow, transistors (MHz)
     - slow, model (MHz)
     - fast, transistors (MHz)
     - fast, model (MHz)
   * - 0
     - 0.698
     - 0.698
     - 0.551
     - 0.551
     - 0.910
     - 0.910
   * - 1
     - 0.728
     - 0.727
     - 0.575
     - 0.574
     - 0.946
     - 0.946
   * - 2
     - 0.759
     - 0.759
     - 0.600
     - 0.600
     - 0.986
     - 0.986
   * - 3
     - 0.792
     - 0.792
     - 0.627
     - 0.627
     - 1.028
     - 1.027
   * - 4
     - 0.828
     - 0.829
     - 0.657
     - 0.657
     - 1.073
     - 1.073
   * - 5
     - 0.866
     - 0.866
     - 0.688
     - 0.688
     - 1.119
     - 1.119
   * - 6
     - 0.907
     - 0.907
     - 0.721
     - 0.721
     - 1.170
     - 1.169
   * - 7
     - 0.949
     - 0.949
     - 0.756
     - 0.756
     - 1.221
     - 1.221
   * - 8
     - 0.994
     - 0.994
     - 0.792
     - 0.792
     - 1.277
     - 1.277
   * - 9
     - 1.040
     - 1.040
     - 0.830
     - 0.830
     - 1.333
     - 1.333
   * - 10
     - 1.089
     - 1.089
     - 0.871
     - 0.871
     - 1.393
     - 1.392
   * - 11
     - 1.139
     - 1.139
     - 0.913
     - 0.912
     - 1.453
     - 1.453
   * - 12
     - 1.192
     - 1.192
     - 0.957
     - 0.957
     - 1.517
     - 1.517
   * - 13
     - 1.245
     - 1.245
     - 1.001
     - 1.001
     - 1.580
     - 1.580
   * - 14
     - 1.301
     - 1.300
     - 1.047
     - 1.047
     - 1.645
     - 1.645
   * - 15
     - 1.355
     - 1.355
     - 1.094
     - 1.093
     - 1.710
     - 1.710

The trim spans 1.941, 1.984 and 1.879 (code 15 over code 0) at tt, slow and fast, with its
largest step 4.73, 4.90 and 4.55 % (trim-span run). The model lies within 0.2 % of the
transistors at every code.

6. Typical curves
=================

The plots below are made by ``make datasheet`` (tonepass/datasheet.py) from the sign-off run,
the trim-span run and the model's code sweep. Each names its run and netlist in its caption.
All transistor curves are from the schematic netlists with ind_float extracted.

.. figure:: images/response.png

   Response from 0.2 to 5 MHz at tt, slow and fast, each at its own trim code, with the range
   of the 20 mismatch samples at slow and at fast shaded (ac bench of the sign-off run).

.. figure:: images/noise.png

   Output noise density over the integration band at tt, slow and fast (ac bench). Referred
   to the midband gain and integrated from 0.5 to 2 MHz it gives 104.5, 84.4 and 128.7 uV.

.. figure:: images/im3_spectrum.png

   Output spectrum at slow, code 13, for two 25 mVpp tones at 0.95 and 1.05 MHz (im3 bench, the
   last 20 us of the record), in dB against the larger tone. The im3 bench refers each product
   to its nearer tone and prints -44.4 dBc.

.. figure:: images/startup.png

   Power-up at tt from a 10 us supply ramp (function bench): the supply, VCM, OUT and the
   supply current. The burst starts at 40 us.

.. figure:: images/trim.png

   f0 at every trim code at 27 C and 1.8 V on each process, transistors (trim-span run) and
   model (model_codes sweep), with the target and the limits.

7. Behavioural model
====================

A Verilog-A model of the filter, model/tonepass.va, compiled with OpenVAF by ``make model``,
holds the ladder's nodal equations with each stage's transconductance, excess delay,
third-order term, conductances and capacitances, each inductor as L = cz/(gx gz), the VCM
reference and the buffer. "Behavioural model" gives its equations, how the model bench
measures its parameters on the transistors at each corner and code, and its sweeps.

The table below compares the model with the transistors at the sign-off's corners and codes
(model bench of the sign-off run, schematic with ind_float extracted).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow
     - fast
   * - f0, transistors / model (MHz)
     - 0.99396 / 0.99384
     - 1.04687 / 1.04690
     - 0.98930 / 0.98906
   * - f0 error of the model (%)
     - -0.012
     - +0.003
     - -0.025
   * - Ripple, transistors / model (dB)
     - 0.82 / 0.82
     - 0.60 / 0.61
     - 1.08 / 1.07
   * - Gain, transistors / model (dB)
     - -6.31 / -6.27
     - -6.60 / -6.57
     - -6.04 / -5.99

The model's sweeps, outside sign-off (``make model-sweeps``), give the figures below. All of
them come from the model.

* Over -40 to 105 C and 1.62 to 1.98 V at each process, with the code chosen at 27 C and
  1.8 V: f0 0.923 to 1.114 MHz, gain -7.28 to -5.93 dB, ripple 0.61 to 1.55 dB, rejection at
  least 37.1 dB at 0.5 MHz and 32.5 dB at 2 MHz. Only ss at -40 C and 1.98 V misses a row, with
  f0 at 1.114 MHz.
* Over the 16 codes at 27 C and 1.8 V: ripple 0.68 to 1.45 dB at every code on every process.
* IM3 against amplitude and spacing at the three corners: the products rise 11 to 12 dB for
  each doubling of the tones up to 50 mVpp, and are worst at a spacing of 100 to 200 kHz. The
  model is 4 to 5 dB pessimistic at tt and slow and 4 dB optimistic at fast against the
  transistors at the specification's point, so the IM3 row stays with the transistors.

8. Drawn core
=============

The floating inductor ind_float (one ota_diso, one ota_sido, the series resistor and CL2) is
drawn by one Magic Tcl script, layout/ind_float.tcl, from the OTAs' unit devices. Pair A,
pair B, the tails and the bias diodes of each OTA are common-centroid or interdigitated with
dummies at the row ends, inside one guard ring per OTA, and CL2 is an array of eleven MIM units
over the OTAs' routing. The sign-off extracts it with capacitance only and simulates it in
every filter bench, where CL2 holds 19.8 pF with its fringe. Its own configuration checks DRC,
LVS and its loss row, and a planted crossed gate in a common-centroid pair must fail LVS.

.. figure:: images/ind_float_layout.png

   The drawn floating inductor (``make picture``).

9. Sign-off and open items
==========================

The sign-off is ``signoff run`` on each configuration in signoff/: tonepass.toml (every row
above, at tt, slow and fast, with 20 mismatch samples at slow and fast) and ind_float.toml
(the drawn core). Only a last line of SIGNOFF PASS is signed off. Three faults are planted in
copies of the project, each of which must make a row fail: Gin biased from Gl's tree output
(the model's gain row), the buffer's tree output entered with ten times its copies (the
supply power row) and the crossed gate in the drawn core (LVS).

Every binding row of the specification is met. The IM3 stretch row and the project's own
goals that are still missed are listed, with their best figures and attempts, in
signoff/pending and in "Goals still missed": the IM3 stretch of -46 dBc at slow (-44.4 dBc), the noise goal of 125 uV at fast (128.7 uV), the
ripple of one fast sample in 100 (2.10 dB against 2 dB), the OTAs' excess noise, the trim step
(4.90 % at slow against about 4 %), and the supply sensitivity, which moves f0 to 1.114 MHz at
ss, -40 C and 1.98 V, outside the f0 row at that crossed corner (transistors and model agree).
