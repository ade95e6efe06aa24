.. ----------------------------------------------------------------------------
.. crossings.rst
.. Crossed corners of process, supply and passives
.. ----------------------------------------------------------------------------

==============
1. Crossings
==============

The sign-off corners move process, temperature, supply and passives together, and the slow
part's two other ends (ss_cold_high_supply and ss_hot_low_supply) are sign-off corners of
their own. The three crossings below move the rest against each other. They were run once,
outside CI, with every block's shortest bench and the trimmed ac and im3 benches. Both drawn
inductors are their extracted layouts, and every other block is the schematic. Each filter
run trims at 27 C and 1.8 V on its own process and passives, as in sign-off.

.. code-block:: none

   make crossings

The make target runs ``signoff sim signoff/extra/crossings.toml`` on the benches ota_diso,
ota_sido, bias_trim, startup, buffer, vcm_ref, ac and im3 at the three corners, with no
mismatch, into build/runs/crossings. The inductors' own loss is not in it: their block benches
take each corner's currents from a table made at the locked corners only.

1.1 Corners
===========

The three corners are listed below.

========================  =======  ======  =======  =========
Name                      Process  Supply  Temp     Passives
========================  =======  ======  =======  =========
ff_hot_low_supply         ff       1.62 V  105 C    low
ss_cold_passives_low      ss       1.62 V  -40 C    low
ff_hot_passives_high      ff       1.98 V  105 C    high
========================  =======  ======  =======  =========

1.2 Filter
==========

The trimmed ac and im3 benches gave the figures below, with the trim target at 1.000 MHz.
The fast part at 1.62 V, where IM3 read -37.2 dBc at the neighbour code before the reference
was referred to VSS, now gives -47.7 and -52.9 dBc. Three rows are missed: IM3 at
ss_cold_passives_low (-32.9 dBc at code 4 and -36.9 dBc at its neighbour), IM3 at the
neighbour code at ff_hot_passives_high (-38.3 dBc), and the ripple there (2.04 dB). The
project's supply rejection row of 30 dB is missed at all three, as at every sign-off corner.
Every other row of the ac, im3 and startup benches is met.

======================  ====  ========  =======  ======  =======  =======  =====  =====  ==============
Corner                  Code  f0 (MHz)  Gain dB  Ripple  Rej 0.5  Rej 2    Noise  PSRR   IM3 / neighbour
======================  ====  ========  =======  ======  =======  =======  =====  =====  ==============
ff_hot_low_supply       3     1.028     -6.70    1.91    36.0     36.7     132.3  27.6   -47.7 / -52.9
ss_cold_passives_low    4     0.993     -6.78    1.51    34.6     37.8     95.7   26.5   -32.9 / -36.9
ff_hot_passives_high    12    1.009     -6.84    2.04    37.1     37.4     122.4  29.1   -42.0 / -38.3
======================  ====  ========  =======  ======  =======  =======  =====  =====  ==============

Gain, ripple, rejection and PSRR are in dB, noise in uVrms and IM3 in dBc. The start-up bench
settled within 13.8 us at every code, with a start error of 0.0071 % or less.

1.3 Blocks
==========

Every block kept working at the three crossings. vcm_ref, fed by the tree at code 8, gives
0.769, 0.828 and 0.725 V with a supply shift of -1.1 to -1.2 mV from 1.62 to 1.98 V and a
supply gain of -69 to -80 dB at 1 MHz. The buffer carries 30.4 to 35.1 uA. Pair B of the
OTAs keeps 131 to 205 mV of VDS at their fixed bench currents.

**Source.** Every figure is from the run above, on the schematic netlists with ind_float and
ind_ground extracted (capacitance only, parallel units merged).

1.4 IM3 of the slow part hot
============================

The im3 row misses at ss_hot_low_supply, the slow part at 105 C and 1.62 V. The im3 bench was
run again on the slow part at 105 C, with resistors and MIM high, at the nominal and the high
supply (corners ss_hot_nominal_supply and ss_hot_high_supply of the crossings
configuration):

.. code-block:: none

   signoff sim signoff/extra/crossings.toml im3 --corner ss_hot_nominal_supply,ss_hot_high_supply

The table below gives its figures beside the sign-off's at 1.62 V. The miss holds over the
whole supply range, so the sign-off corner stands for the slow part hot at every supply.

======================  ======  ====  ===========  ==================
Corner                  Supply  Code  IM3 (dBc)    Neighbour (dBc)
======================  ======  ====  ===========  ==================
ss_hot_low_supply       1.62 V  13    -34.2        -34.4 at code 14
ss_hot_nominal_supply   1.8 V   13    -34.3        -33.4 at code 14
ss_hot_high_supply      1.98 V  13    -34.7        -33.2 at code 14
======================  ======  ====  ===========  ==================

**Source.** The first row is the sign-off run, the other two the command above, all on the
schematic netlists with ind_float and ind_ground extracted (capacitance only, parallel units
merged).
