.. ----------------------------------------------------------------------------
.. ground_inductor_floating_bench.rst
.. Second operating point of the grounded inductor
.. ----------------------------------------------------------------------------

================================================
Second operating point of the grounded inductor
================================================

**Case.** With the trim target at 1 MHz the fast corner chose code 3, and the ind_ground block
bench stopped: its operating point had p 194.6 mV above VCM and z at 1.947 V, the supply less
33 mV. A transient of 400 us from that point stayed there, and a nodeset near the intended
point did not pull ngspice away from it.

**Cause.** With z near the supply the gmx stage is far outside its input range and no longer
pulls p back, so the cell on its own has a second stable state. In the bench p had no DC path
but the cell and 10 GOhm. In the filter the terminations Gs and Gl hold n1 and n3 at VCM
through about 8 kOhm: the filter's operating point at fast and code 3, started by a nodeset
from both z nodes at 1.95 V and n1 and n3 0.19 V above VCM, lands with n1 and n3 within
0.2 mV of VCM and z at 0.727 and 0.724 V, and a transient of 200 us from there stays.

**Partial fix.** The bench now holds p as the terminations do, through 10 kOhm in series with
an ideal 1 H whose current is sensed and taken out. An ideal DC short at p was tried first
and dropped: it left z to the OTAs' offsets (0.48 V against VCM at 0.836 V at slow, with
32.7 uA in the short), so the cell no longer acted as an inductor. With the 10 kOhm hold the
operating point is the intended one at tt, slow, ss_cold_high_supply and ss_hot_low_supply,
within 1.6 mV of VCM at p and 1.1 mV at z, but at fast it still finds the second state (p
114 mV and z 1.19 V above VCM), and a start-up transient from VCM at both nodes had not
reached the intended point after 100 us. The cell itself must be fixed, for example by an
input range of gmx that reaches the supply or a clamp on z, and the loss row at fast stays
open until it is.

**Source.** The bench deck of ``signoff run signoff/ind_ground.toml`` at each corner, rerun
with the run's header and the extracted cell (operating points, transients, the holds); and
the ac deck of ``signoff run signoff/tonepass.toml`` at fast, rerun with a nodeset, on the
schematic with both inductors extracted.
