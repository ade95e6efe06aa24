.. ----------------------------------------------------------------------------
.. supply_drift_split.rst
.. Centre frequency followed the supply through tree and OTAs
.. ----------------------------------------------------------------------------

=============================================================
Centre frequency followed the supply through tree and OTAs
=============================================================

**Case.** With the VCM replica in place, the drift bench at slow (code 13) gave f0 of 0.968,
0.980 and 0.989 MHz at 1.62, 1.80 and 1.98 V, a supply drift of 2.13 % against 1 %.

**Cause.** The supply was split in decks outside signoff, each holding one path fixed. The
core's output rose 0.63 % from 1.62 to 1.98 V and the tree output 2.1 %, because every mirror
output of the trim chain and the tree faces the other rail through an L = 1 cascode (L = 0.5
in the core), and each stage added 0.15 to 0.5 %. At a fixed bias current and a fixed VCM the
OTAs' gm still rose 1.0 % at tt and 1.4 % at slow. In each OTA the sink MN feeds vcp, which
follows VDD, so the current that MCB returns into pair B's source rose 8 % and pair B lost
3.5 %, and the PMOS output mirror's ratio rose about 1 %. VCM moved 2 mV, worth under 0.1 %
of gm.

**Fix.** The trim chain and tree cascodes are L = 2 and the core's cascodes L = 1, which cut
the tree's share to 0.7 to 1.2 %. The OTAs' share is taken out in the bias. A supply sense in
bias_core draws (VDD - VGS) through 33 units of R1 into an 8-unit diode and subtracts one
eighth of it from the output, so the tree falls about 2 % over the supply range. Its share of
the output goes as R against a core current that goes as 1/R^2, so it is largest at ss, where
the OTAs' slope is largest too. The output mirror went from 11:8 to 12:8 to keep the slow
corner's code inside the trim range, and the bleed from 25 to 29 units to keep the
temperature drift even between ss and ff. The geometric mean gm of the L1 and L2 stages now
moves 0.4 to 0.5 % over the supply at tt, slow and fast, against 2.1 % at tt and 2.7 % at slow
before, and the drift bench gives 0.45, 0.72 and 0.30 % at tt, slow and fast.

**Source.** Schematic netlists. The split and the gm figures come from decks outside signoff
that hold bias_core, bias_trim and vcm_ref on their loads with one OTA of each stage fed by
the tree, by ideal currents at the tree's 1.8 V values, and by those currents with VCM held
at its 1.8 V level. The drift figures come from ``signoff sim signoff/tonepass.toml drift
--corner slow --samples 0``; the design failure note "Tree gates slow to start after the
supply ramp" gives the start-up cost of the longer cascodes.
