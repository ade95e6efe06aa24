.. ----------------------------------------------------------------------------
.. vcm_timer_supply_interruption.rst
.. Start-up timer still charged after a short supply interruption
.. ----------------------------------------------------------------------------

==============================================================
Start-up timer still charged after a short supply interruption
==============================================================

**Case.** The whole filter ran at its operating point. Its supply and set trim pins fell to
0 V in 1 us, stayed there for 2, 5, 10 or 20 us, and ramped back in 10 us. At slow (code 13),
VCM was within 1 % of its operating point only 34.9, 37.7, 34.8 and 20.7 us after the start of
the second ramp, against the 20 us of the settle row. At ss_cold_high_supply it took 32.8 us
after 2 us off. iref and every tree current were within 1 % by 12.9 us. At tt, fast and
ss_hot_low_supply the figure was 12.2, 11.7 and 12.1 us. The first power-up was not affected.

**Cause.** vcm_ref's start-up timer is a MOS capacitor charged to the supply by a PMOS
mirror, and nothing empties it when the supply falls. Its node follows the falling supply
one junction above it, through the PMOS drain's diode to its well, and then leaks only
slowly. At -40 C it still held 0.60, 0.50, 0.46 and 0.43 V when the next ramp started after
2, 5, 10 and 20 us off at slow. That level lay above the timer inverter's threshold during
the ramp, so the bypass line stayed low or was high for only 2.0 to 4.1 us. VCM then came
back only through vcm_ref's 120k and 50 pF, and the switch across Rin stayed open, so Gin's
gates and the input divider, which had fallen with the supply, recharged from VCM through
Rin. At ss_cold_high_supply the higher supply lifted the inverter's threshold above the
timer for every time off except 2 us. Hot or at tt the timer had leaked to 0.38 V or less,
below the threshold.

The start-up, startup_input and function benches start from an unpowered state, where the
timer is at 0 V, so none of them met a timer that still held charge.

**Fix.** A cell of its own, supply_reset, empties the timer whenever the supply falls. A
PMOS diode, with its well on its own output, charges a 0.53 pF store from the supply and
keeps that charge once the supply falls. A PMOS gated by the supply passes the store to a
reset line while the supply is a threshold below it, and a 1/0.5 NMOS on the reset line
empties the timer before the supply reaches zero. With the supply up, a weak 0.42/8 NMOS holds
the reset line low. vcm_ref brings its timer node out as a port for it. A first cut with a
0.13 pF store brought the reset line only to 0.72 V at fast, and the store was down to
0.03 V after 20 us off; with the larger store the reset line reaches 1.06 V and the store
keeps 0.91 V. A first cut with a 0.42/20 pull-down left ngspice without an operating point at
slow. The cell stands last in the top level, beside the switch across Rin, so that every
other device keeps its mismatch draw at each fixed seed.

After the fix the timer is within 1 uV of 0 V at the start of every second ramp, the bypass
line is high for 7.6 to 8.7 us at slow, and settle_restart reads 12.2, 13.0, 11.8, 12.0 and
12.0 us at tt, slow, fast, ss_cold_high_supply and ss_hot_low_supply. VCM sets the figure at
slow and ss_hot_low_supply, and the tree currents at the other three corners. At each corner
the trim search reads the same f0 at every code as before, and at slow the locked settle row
(16.09 us) and settle_input (14.31 us) read as before.

**Source.** The restart bench on the whole filter (schematic, both inductors extracted),
``signoff sim signoff/tonepass.toml restart --corner X`` at the five locked corners before
and after the fix. The store and pull-down sizes come from a deck of bias_core, bias_trim,
vcm_ref and the reset, with the start-up bench's loads, run through the same interruption at
the five corners; the deck was not kept.
