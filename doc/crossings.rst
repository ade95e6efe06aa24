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

The trimmed ac bench gave the figures below. At ss_cold_high_supply the f0 row of 0.9 to
1.1 MHz is missed: f0 is 1.114 MHz, with code 13 chosen at 27 C and 1.8 V, where it lies
1.96 % above the target. Every other row that the ac and startup benches carry was met at all
four crossings. The f0 stretch goal (0.95 to 1.05 MHz) is also missed at ff_hot_low_supply
(0.949 MHz). The supply sets both misses. At a fixed bias current the OTAs' gm rises by 5.4 %
(ota_diso) and 5.1 % (ota_sido) from 1.62 to 1.98 V at ss and -40 C, and the inductors' L
falls by 10 %, because VCM is 0.55 of the supply and moves the tails' VDS by 0.2 V, and the
tail mirrors are not cascoded. The bias tree adds 2.3 % of current over the same step. Against
the 1 % of the f0 budget in Tonepass architecture, section 4, this supply sensitivity is on
the open list with this case. The previous run of the crossings had met the f0 row there only
because the code then chosen lay 1.56 % below the target.

=====================  ======  ==========  ========  ======  ===========  =========  =====
Corner                 Code    f0 (MHz)    Gain dB   Ripple  Rej 0.5 MHz  Rej 2 MHz  Noise
=====================  ======  ==========  ========  ======  ===========  =========  =====
ss_cold_high_supply    13      1.114       -6.42     0.63    45.8         32.5       84.6
ff_hot_low_supply      2       0.949       -6.21     1.01    39.5         40.2       128.3
ss_cold_passives_low   3       0.983       -6.28     1.25    41.1         38.3       92.9
ff_hot_passives_high   11      0.954       -6.52     1.05    39.1         39.8       118.9
=====================  ======  ==========  ========  ======  ===========  =========  =====

Ripple, rejection and gain are in dB and noise in uVrms. The model's sweep over temperature
and supply (Behavioural model, section 3) gives 1.114 MHz at ss, -40 C and 1.98 V and
0.948 MHz at ff, 105 C and 1.62 V, the first two corners above with their passives. The start-up bench settled within
13.2 us at every code, with a start error of 0.0036 % or less. The gm figures over supply are
from the ota_diso, ota_sido, inductor and ind_float benches at slow with
``--at vdd=1.62,1.98``, and the tree currents from the bias_trim bench at slow and at
ss_cold_high_supply.

1.3 Blocks
==========

Every block kept working at the four crossings. The figures that bear on the review's
findings are listed below. Loss is 100/Q at 1 MHz, with the OTAs fed their typical trim
currents.

=====================  ==============  ===============  ==================  ==================
Corner                 ind_float loss  ind_ground loss  Pair B VDS, diso    Pair B VDS, sido
=====================  ==============  ===============  ==================  ==================
ss_cold_high_supply    +0.280 %        +0.210 %         146 to 162 mV        158 mV
ff_hot_low_supply      -0.104 %        -0.128 %         174 to 190 mV        191 mV
ss_cold_passives_low   +0.130 %        +0.326 %         131 to 145 mV        143 mV
ff_hot_passives_high   -0.082 %        -0.256 %         190 to 214 mV        205 mV
=====================  ==============  ===============  ==================  ==================

Both inductors stay within 0.67 % of either sign. The OTAs' IM3 at their in-filter swings lies
between -57.8 and -82.1 dBc. The bias tree's outputs keep their ratios within 0.13 %, and
vcm_ref holds 0.55 of the supply at every crossing.

**Source.** Every figure is from the run above, on the schematic netlists with the floating
inductor extracted (capacitance only).
