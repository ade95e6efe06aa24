.. ----------------------------------------------------------------------------
.. deck_parse_time.rst
.. Repeated unit instances made the filter too slow to parse
.. ----------------------------------------------------------------------------

=========================================================
Repeated unit instances made the filter too slow to parse
=========================================================

**Case.** With every unit of the re-entered OTAs and of the bias tree written as its own
instance, the filter held about 4400 transistor instances. One trimmed ac run at tt took more
than 20 minutes, against 74 s before, and most of it went to reading the deck: a timed run
spent 5 minutes parsing and 53 s in the op, ac and noise analyses together. The trim search
parsed the deck again at every code, because each code was set by alterparam and reset.

**Cause.** The kit's continuous models give every transistor instance its own parameter set
for mismatch, and ngspice's parse time grows faster than the instance count. A deck of plain
nfet_01v8_lvt instances took 9.8 s at 1000 instances and 46 s at 2000.

**Fix.** A group of equal units on the same nets is one kit device with ``mult`` set to the
unit count, which the kit's symbol writes as both ``mult`` and ``m``. The kit divides each
mismatch draw by the square root of ``mult``, so the group keeps the statistics of its units,
and every unit keeps the drawn finger width, so a ratio does not drift at the corners. Over 40
seeds at tt, one device of eight 2.5/2 units and eight separate instances gave the same mean
current and a spread of 1.46 % either way. The layout still draws each unit. The trim search
now sets the trim pins and the supply with ``alter`` and the temperature with
``option temp``, and parses the deck again only where a transient's ramps take their levels
from parameters (the function bench).

**Source.** Timings are from single ngspice runs of the schematic filter deck at tt, and of the
instance decks, on this project's build machine with other jobs running.
