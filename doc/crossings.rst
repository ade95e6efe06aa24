.. ----------------------------------------------------------------------------
.. crossings.rst
.. Crossed corners of process, supply and passives
.. ----------------------------------------------------------------------------

==============
1. Crossings
==============

The sign-off corners move process, temperature, supply and passives together. The four
crossings below move them against each other, and were run once, outside CI, with every
block's shortest bench and the trimmed ac bench. The floating inductor is the extracted
layout, and every other block is the schematic. Each filter run trims at 27 C and 1.8 V on
its own process and passives, as in sign-off.

.. code-block:: none

   make crossings

The make target runs ``signoff sim signoff/extra/crossings.toml`` on the benches ota_diso,
ota_sido, inductor, ind_float, bias_trim, startup, buffer, vcm_ref and ac at the four corners,
with no mismatch, into build/runs/crossings.

1.1 Corners
===========

The four corners are listed below.

========================  =======  ======  =======  =========
Name                      Process  Supply  Temp     Passives
========================  =======  ======  =======  =========
ss_cold_high_supply       ss       1.98 V  -40 C    high
ff_hot_low_supply         ff       1.62 V  105 C    low
ss_cold_passives_low      ss       1.62 V  -40 C    low
ff_hot_passives_high      ff       1.98 V  105 C    high
========================  =======  ======  =======  =========

1.2 Filter
==========

The trimmed ac bench gave the figures below. Every row of the specification that the ac and
startup benches carry was met at all four corners. The stretch goal for f0 (0.95 to 1.05 MHz)
was missed at two crossings: 1.081 MHz at ss_cold_high_supply, 11.8 % above code 12 at 27 C
and 1.8 V, and 0.949 MHz at ff_hot_low_supply, 4.6 % below code 2. Against the sign-off
corners at the same process, temperature, passives and code, the supply step from 1.62 to
1.98 V moves f0 by +6.7 % at ss and -40 C (1.013 to 1.081 MHz) and by +4.5 % at ff and 105 C
(0.949 to 0.992 MHz), far more than the 1 % of the f0 budget in Tonepass
architecture, section 4, so the open list holds this supply sensitivity.

=====================  ======  ==========  ========  ======  ===========  ========  =====
Corner                 Code    f0 (MHz)    Gain dB   Ripple  Rej 0.5 MHz  Rej 2 MHz  Noise
=====================  ======  ==========  ========  ======  ===========  ========  =====
ss_cold_high_supply    12      1.081       -6.42     0.89    45.5         34.7      86.5
ff_hot_low_supply      2       0.949       -6.22     1.37    40.4         41.0      131.7
ss_cold_passives_low   3       0.997       -6.35     1.69    42.7         38.5      96.2
ff_hot_passives_high   11      0.961       -6.54     1.39    40.3         40.2      121.5
=====================  ======  ==========  ========  ======  ===========  ========  =====

Ripple, rejection and gain are in dB and noise in uVrms. The start-up bench settled within
12.9 us at every code, with a start error of 0.0035 % or less.

1.3 Blocks
==========

Every block kept working at the four crossings. The figures that bear on the review's
findings are listed below. Loss is 100/Q at 1 MHz, with the OTAs fed their typical trim
currents.

=====================  ==============  ==============  ===================  ==================
Corner                 ind_float loss  ind_ground loss  Pair B VDS, diso    Pair B VDS, sido
=====================  ==============  ==============  ===================  ==================
ss_cold_high_supply    +0.280 %        +0.210 %        146 to 162 mV        158 mV
ff_hot_low_supply      -0.104 %        -0.128 %        174 to 190 mV        191 mV
ss_cold_passives_low   +0.130 %        +0.326 %        131 to 145 mV        143 mV
ff_hot_passives_high   -0.082 %        -0.256 %        190 to 214 mV        205 mV
=====================  ==============  ==============  ===================  ==================

Both inductors stay within 0.67 % of either sign. The OTAs' IM3 at their in-filter swings lies
between -57.8 and -82.1 dBc. The bias tree's outputs keep their ratios within 0.13 %, and
vcm_ref holds 0.55 of the supply at every crossing.

**Source.** Every figure is from the run above, on the schematic netlists with the floating
inductor extracted (capacitance only).
