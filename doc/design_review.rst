.. ----------------------------------------------------------------------------
.. design_review.rst
.. Faults found in the plan, with their fixes and coverage
.. ----------------------------------------------------------------------------

=====================
1. Design review
=====================

The plan was reviewed before design work by readings that hunted one kind of fault each:
ordinary operation, limits and mode changes, and the budgets. A second reading of the plan
and the specification followed. Every fault below was shown by a worked case. The table
gives the case, its severity, the fix, and the test or run that covers it now.

1.1 First review
================

The ten faults of the first review are listed below with their coverage in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two 12.5 mV tones at tt with every stage at the planned per-stage IM3 sum to -31 dBc at
       OUT, because the shunt inductors carry 2.3 times the source current.
     - blocks im3
     - IM3 budgeted at OUT by the sizing model at f0 of 0.9, 1.0 and 1.1 MHz. L1 and L3 use
       gmx = 200 uS with CL = 12.6 pF. The largest-swing stages are cross-coupled pairs.
     - im3 row at every corner; the ladder model test that feeds known stage terms through the
       ladder; the OTA benches print each stage's IM3 at its own swing (printed outside CI, by
       ``make ota-benches``).
   * - R2
     - At the slow corner the buffer's body effect, an inductor Q of 100, a unit Gin and 0.9 pF
       on nm give -8.3 dB.
     - blocks gain
     - Gin set by its own bias, about 1.2 Gs. At most 0.3 pF on nm. Net Q of 150 or more.
     - gain row at every corner; the loss row of the drawn floating inductor at every corner;
       the buffer and inductor benches (printed outside CI).
   * - R3
     - A linear 4-bit DAC has its widest f0 step (5.4 to 7.3 %) at the low codes that the fast
       passives need, so f0 reaches 0.894 MHz hot at 1.98 V.
     - eats margin
     - Geometric trim by cascaded switched mirrors of ratio r, r^2, r^4 and r^8.
     - f0_mismatch at fast; the span bench on the whole filter printing every code's f0 and the
       largest step on each process (printed outside CI, by ``make trim-span``).
   * - R4
     - VCM reaches n3 with a gain of 6.6 at 1 MHz, so a weak divider adds 91 uVrms.
     - eats margin
     - vcm_ref at 25 kOhm or less with 50 pF of MIM. VCM is counted in the noise and gain
       budgets.
     - noise row at every corner, with the divider's share printed by the ac bench; the
       vcm_ref bench (printed outside CI).
   * - R5
     - The budget left out L2's gmx stage and the buffer, which bring the total to 137 to
       153 uVrms at the fast corner.
     - eats margin
     - L2 with CL2 = 19.8 pF, gmz = 150 uS and gmx = 33 uS. Buffer gm of 500 uS or more. The
       OTAs came out near 6 times 4kT/gm, so L1 and L3 use the budget's fallback of
       gmz = 400 uS.
     - noise row at every corner with each stage's share printed by the ac bench.
   * - R6
     - The fixed 1 MHz tone falls to -7.39 dB when f0 sits at 0.91 MHz with Q = 100.
     - eats margin
     - The search aims at the centre of the drift. The resistor alone gives +2.9 % cold and
       -4.5 % hot, hence 1.008 MHz in Tonepass architecture, section 4, but the schematic ac runs drift +7.0 % at the
       slow corner and -3.4 % at the fast corner, so the search aims at 0.982 MHz. Net Q of
       150 or more.
     - function row at slow and fast; f0 and f0_mismatch at slow and fast.
   * - R7
     - A search that sets the temperature once trims at the deck's temperature, since every
       reset restores it.
     - eats margin
     - alterparam, reset, option temp=27 for each code, and a witness res_high_po whose
       temperature is checked in both phases.
     - the witness in every trimmed bench; the test that a search on a deck at 105 C picks the
       code that it picks at 27 C, and that a search without the temperature option fails.
   * - R8
     - Rz of 5 to 10 MOhm with 5 mrad of excess phase meets both Q sub-budgets and gives a
       negative Q.
     - minor
     - One net rule: Q between 150 and 1000 at 1 MHz at every corner.
     - the loss row of the drawn floating inductor, within 0.67 % of either sign at every
       corner; the grounded inductor's loss from the inductor bench (printed outside CI).
   * - R9
     - The slowest pole lies 25 kHz from the 0.85 MHz product, so a record 10 us after the
       tones reads the settling tail.
     - minor
     - 40 us of settling before a 20 us coherent record.
     - im3_long bench (80 us of settling) run by ``make im3-long`` outside CI; it must agree
       with im3 within 1 dB.
   * - R10
     - At the slow corner and the top code the NMOS lvt pair with body effect leaves the tail
       about 0.2 V.
     - minor
     - First-cut OTAs sized for 0.2 V of tail headroom at the slow corner.
     - crossing runs (slow and cold at the top code) before the corners close; not run yet.

1.2 Second review
=================

The second reading worked three cases through the benches. They are listed below with what a
simulation showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Each reset in the trim search might draw a new mismatch sample, so the trimmed circuit
       would not be the one measured.
     - would void f0_mismatch
     - Not seen here: with the seed option that every run's header carries, ngspice draws the
       same sample again at each reset. A fixed-bias witness nfet_01v8_lvt on the tt_mm models
       kept its threshold to every printed digit over a reset and an alterparam with reset. A
       threshold does move a little with its own gate voltage, so the witness sits at a fixed
       bias. The guard was added anyway: the bench prints the witness threshold at the corner
       before the search and after the last reset, and fails unless they are identical.
     - the witness check in every trimmed bench; tests/test_mismatch_reset.py.
   * - S2
     - The f0 rows are judged only on the schematic, so 1 pF on nm in the drawn core would pull
       f0 by about 7 % unseen.
     - blocks f0 after layout
     - Once ind_float is drawn, f0 and f0_mismatch run with its extracted netlist in the
       filter, at the same corners, seeds and limits, inside the CI time budget.
     - not built yet; listed in the pending list.
   * - S3
     - The start-up deck runs at one code, so a slow corner at code 14 or a fast one at code 1
       is never started.
     - eats margin
     - The startup bench runs all 16 codes at each corner and prints the worst settling time
       and error.
     - startup bench, rows settle and startup at every corner.
