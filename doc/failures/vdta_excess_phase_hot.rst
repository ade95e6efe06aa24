.. ----------------------------------------------------------------------------
.. vdta_excess_phase_hot.rst
.. Negative inductor Q at the fast corner
.. ----------------------------------------------------------------------------

======================================
Negative inductor Q at the fast corner
======================================

**Case.** The inductor testbench gives a net Q of 289 (ind_ground) and 666 (ind_float) at
tt and 175 and 369 at slow, but -832 and -492 at fast with the tt bias currents. Raising
every bias current by 20% at fast still leaves both negative. The net Q must lie between
150 and 1000 at every corner.

**Cause.** Each OTA output comes from a low-voltage cascode PMOS mirror. At ff and 105 C
the lvt mirror diode has only about 0.46 V of VSG, and the triode device that sets the
mirror VSD (MPT) then leaves the diode-side cascode MQL at the edge of saturation. The
mirror pole drops, and the excess phase per stage rises from about 1 mrad at tt to 3 to
4 mrad, which outweighs the output-resistance loss. A shorter MPT (L = 6 or 5) gives MQL
more room at fast but lowers the output resistance at slow, where the grounded inductor
is already near Q = 150, so the spread between slow and fast stays wider than the window.

**Fix.** Not found yet. The cascode bias must give the mirror a VSD that falls with the
mirror's own VSG, for example a self-biased cascode with its drop taken from the signal
current, or the loss must be set by a gm-tracking element rather than by output
resistance.

**Source.** Every figure here comes from the schematic netlists, in the inductor bench at tt, slow and fast (``make ota-inductor``).
