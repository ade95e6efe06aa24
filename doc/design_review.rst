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
       slow corner and -3.4 % at the fast corner, so the search aimed at 0.982 MHz. Since
       the bias carries the temperature compensation of R29 it aims at 1.000 MHz. Net Q of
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
     - the four crossings of process, supply and passives (printed outside CI, by
       ``make crossings``), where pair B keeps 131 mV or more of VDS and every tail stays
       saturated; the OTA benches check the devices' regions at tt, slow and fast.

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
     - ind_float is drawn, and every row that holds it, f0 and f0_mismatch among them, runs
       with its extracted netlist (capacitance only) in the filter, at the same corners, seeds
       and limits.
     - the layout key of ind_float in the sign-off configuration; every filter row in CI.
   * - S3
     - The start-up deck runs at one code, so a slow corner at code 14 or a fast one at code 1
       is never started.
     - eats margin
     - The startup bench runs all 16 codes at each corner and prints the worst settling time
       and error.
     - startup bench, rows settle and startup at every corner.

1.3 Review of the transistor filter
===================================

The whole filter, first brought up on transistors, was read again after its first sign-off
run. The ten faults below were each shown by a failing case from that run or from a single
block bench or mismatch sample. The table gives the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Slow and fast samples 12 and 13 had 3 to 5 dB of ripple, and slow sample 13 a gain of
       -7.57 dB, because a one-finger bias diode fed tails 24 to 31 times its size and put L2's
       gmx gmz 16 % high.
     - blocks f0_mismatch
     - Both OTAs and the tree re-entered from groups of equal units of one finger width per
       device kind. Every bias diode is six units (four in the tree) and no mirror ratio
       exceeds eight. The L2 stages draw the current this needs.
     - f0_mismatch and the rows gain_mismatch, reject_500k_mismatch, reject_2m_mismatch and
       ripple_mismatch on the same 20 samples at slow and fast; the 100-sample runs (printed
       outside CI, by ``make ac-mismatch-100``).
   * - R12
     - The passband measure took one lobe for the band (fast sample 12: a 120 kHz band
       reported as f0 0.977 MHz) with no error.
     - makes f0 unreliable
     - The measure fails when a point outside the -3 dB edges comes within 3 dB of the peak,
       and every ac run prints ripple_db.
     - tests/test_measure.py on two-lobe and Chebyshev responses; the ripple rows.
   * - R13
     - IM3 at slow passed at code 12 (-40.98 dBc) and missed at code 13 (-39.66 dBc). Pair B
       of ota_sido ran at 38 to 55 mV of VDS.
     - im3 near its limit
     - Pair B's cascode is referred to pair B's own source through a stack of nfet_01v8
       units, which gives 131 to 145 mV of VDS at slow. The im3 bench also measures at the
       code on the target's far side. The limiting stage is L2: in the sizing model its
       ota_sido and then its ota_diso give the largest products, and in the filter the IM3
       follows the current in L2 that Gl sets, not Gs. The passband is therefore flattened
       with a stronger Gs only.
     - im3 and the project's im3_neighbour row at every corner. The sign-off run (schematic,
       ind_float extracted) gives -44.4 and -52.5 dBc at slow (codes 13 and 12) and -47.8 and
       -40.6 dBc at fast (codes 2 and 1).
   * - R14
     - At fast the PMOS low-voltage cascode mirrors were in triode and the inductors' net Q
       was negative.
     - eats margin
     - Short, dense mirror with a wide, sparse cascode biased from a replica. A series
       resistor in each inductor's CL path cancels the OTAs' excess phase.
     - the loss row of the drawn floating inductor, extracted, at every corner; the
       grounded inductor's loss from the inductor bench and the crossings (printed outside
       CI).
   * - R15
     - Pair A was one finger and the ratios used unequal fingers, so no common-centroid
       layout was possible.
     - blocks layout
     - Equal units throughout. ind_float is drawn with common-centroid pairs, interdigitated
       tails and diodes, dummies and a guard ring per OTA.
     - DRC, LVS and extraction of ind_float in CI, with a planted crossed-gate fault that
       LVS must catch.
   * - R16
     - The noise row held by 1.2 dB at fast, with pair A and the PMOS mirror the largest
       sources.
     - eats margin
     - Mirror at L = 1 with two units a side. ota_diso's excess noise fell from 5.9 to 5.3
       times 4kT/gm.
     - noise row at every corner. The figure at fast (128.7 uV in the sign-off run,
       schematic with ind_float extracted) is above the 125 uV goal, as the open list says.
   * - R17
     - Slow sample 3 needed more than code 15 and the bench printed code 15 without a
       warning.
     - hides a miss
     - The search prints its residual and fails when an end code misses the target by more
       than half its step. The span bench prints every code's f0 at 27 C and 1.8 V on each
       process. The reference pair of bias_core is built of 16 and 64 units, so its offset
       no longer spends the range (two of 100 fast samples had saturated at code 0).
     - tests/test_measure.py; every trimmed bench; the span bench (printed outside CI, by
       ``make trim-span``).
   * - R18
     - Three factor-of-two slips in the trimmed benches' figure code and swapped reference
       tones left every test passing.
     - hides a miss
     - Tests of the ac, im3 and function figure code on behavioural stand-ins with analytic
       answers: a band-pass for f0, gain and integrated noise, two cubic stand-ins whose
       unequal IM3 products are worse on the lower side in one and the upper in the other,
       and a resonator across a known supply load for tone gain, ringdown and power.
     - tests/test_trimmed_benches.py; tests/test_slips.py applies each of the four slips,
       and the reverse tone-amplitude slip, as a patch to a copy and requires a failure.
   * - R19
     - The review table cited block benches that CI never runs.
     - hides a gap
     - The table says where a bench is printed outside CI.
     - this table.
   * - R20
     - A NaN witness passed, the supply after alterparam was not witnessed, matplotlib was
       pinned unused, and device comments contradicted the operating point.
     - hygiene
     - The witness rejects a non-finite reading and checks the supply after every change of
       code. matplotlib was dropped, and is pinned again only because the datasheet's plot
       script imports it. Every device comment is restated from the operating point at tt.
     - tests/test_witness.py.


1.4 Review of the whole supply and temperature range
====================================================

The third reading held the filter against the whole range of supply and temperature, the
source it will face and the review's own rules of hygiene. The seven faults below each came
with a failing case from a run on the landed netlists. The table gives the fix and what covers
it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - VCM was 0.55 VDD from a divider, and the resonators amplified it, so f0 reached
       1.114 MHz at ss, -40 C and 1.98 V, and 10 mVpp of supply ripple reached OUT at about
       -10 dBc of the tone.
     - blocks f0
     - VCM is the gate voltage of a standard-threshold replica of the OTA input pair, fed
       from the tree, so it is referred to VSS. A filter of about 120k and 50 pF holds it
       well below the band, and a start-up timer bypasses the filter resistor while the tree
       comes up.
     - f0 and every locked row at the five locked corners; the project's rows drift_supply
       (1 % at tt, slow and fast), psrr (30 dB at every corner), psrr_mismatch (20 samples at
       slow and fast) and psrr_goal (40 dB, printed); settle and startup with the real
       vcm_ref in the start-up bench.
   * - R22
     - No sign-off corner crossed supply and temperature, and the documents said that every
       binding row was met.
     - hides a miss
     - The locked limits carry ss_cold_high_supply and ss_hot_low_supply. A locked row that
       misses at either stands in the open list as a miss of the specification's row.
     - every row of the sign-off run at five corners; the open list, which CI prints.
   * - R23
     - IM3 at ff, 105 C and 1.62 V read -37.2 dBc at the neighbour code.
     - im3 near its limit
     - The reference of R21, then the im3 bench with its neighbour code at ss_hot_low_supply
       in sign-off and at the fast part at 1.62 V in the crossings.
     - im3 and im3_neighbour at the five corners, where ss_hot_low_supply misses both
       (-34.2 and -34.4 dBc, on the open list); ``make crossings`` with the ac and im3
       benches (printed outside CI), where the fast part at 1.62 V now gives -47.7 and
       -52.9 dBc.
   * - R24
     - A source 100 mV off VCM gave -7.8 dB at tt and -8.7 dB at slow.
     - blocks gain
     - IN is AC-coupled. A 2 pF MIM capacitor and a 1.6 pF MIM capacitor to VSS halve the
       swing at Gin's gates, and about 2.5 MOhm of res_high_po biases them at VCM, with the
       corner near 18 kHz. Gin is two ota_diso copies, which make up the gain.
     - the project's rows input_low_gain and input_high_gain, with the source 0.3 V below and
       above VCM, at every corner.
   * - R25
     - A 250 mVpp blocker at 2 MHz moved the tone's gain by 1.2 to 1.6 dB.
     - eats margin
     - The half divider of R24 keeps the blocker inside Gin's linear range.
     - the project's row blocker (1 dB) at every corner, with the in-band product of a
       2.125 MHz blocker printed beside it (blocker_product, a goal).
   * - R26
     - The deepest dip taken as the shallowest, or the gain read at the peak, left every test
       passing.
     - hides a miss
     - Tests of the passband measure on knotted responses with unequal dips in both orders
       and with the peak off the geometric centre, each against its analytic answer.
     - tests/test_measure.py; tests/test_slips.py applies both slips as patches to a copy
       and requires a failure.
   * - R27
     - The settle row was labelled as extracted, the ind_float bench fed code 8's currents at
       every corner, and every ac run wrote twelve noise files that no figure read.
     - hygiene
     - Each figure's source follows its bench's cells. Both inductor benches feed each corner
       the tree's currents and VCM at the code that the filter's search chooses there, from a
       table that ``make inductor-bias`` writes and that the benches refuse once the bias
       schematics or the trim target change. The ac run writes only the total noise.
     - tests/test_results.py; tests/test_inductorbench.py; the loss rows of ind_float and
       ind_ground at five corners.

1.5 Review of the plan beyond the specification
===============================================

The fourth reading took the plan beyond the specification before it was built. R28, R30 and
R31 concern automatic tuning and power-down, which are not built yet, and each stands in the
open list until its part is. R29 and R32 are covered now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - A master tank with its loss nulled has no set swing.
     - blocks auto mode
     - A defined loss in the master's tank and a stronger negative gm by a fixed ratio.
     - not built yet (open list).
   * - R29
     - f0 at a fixed code moved +8.1 and -5.5 % from 27 C to -40 and 105 C at ss.
     - eats margin
     - A share of the bias current that rises with temperature, from a bleed of R1's units,
       holds the OTAs' gm, and a supply sense in bias_core takes out the OTAs' own rise with
       the supply. The search aims at the centre of the new drift, 1.000 MHz.
     - the project's row drift_temp (6 % at tt, slow and fast); f0 at the two new corners.
   * - R30
     - A search that ends on a rail throws away a usable code.
     - blocks auto mode
     - The rail code is kept, and FAULT is raised only beyond one step.
     - not built yet (open list).
   * - R31
     - The power rows cannot see the logic.
     - blocks power-down
     - REFCLK gated by EN, and the flow's power estimate in the power rows.
     - not built yet (open list).
   * - R32
     - CI could not carry Part II as first drawn.
     - blocks CI
     - A time table of every bench, per-device noise only where a figure needs it, no saved
       vector that no figure reads, and the drawn inductors simulated with their extraction's
       parallel units merged.
     - the time table in "Bench costs", rebuilt by ``make timetable``; tests/test_extracted.py.

1.6 Faults found after the build
================================

The faults below were found after the build, in the filter or in its documents, outside the
reviews of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At slow, Rin charged the input divider from VCM after power-up, so VCM settled in
       33.8 us.
     - misses settle
     - A switch shorts Rin during vcm_ref's bypass.
     - the project's row settle_input at every corner.
   * - B2
     - The documents put OUT at 0.405 V, the im3 miss at 1.62 V alone, and the trim step
       against 4 %.
     - misleads users
     - Each corrected from the project's runs.
     - the im3 bench at 105 C ("Crossings", section 1.4).
   * - B3
     - After a short supply cut, vcm_ref's timer kept its charge, so VCM settled in 37.7 us
       at slow.
     - misses settle
     - supply_reset empties the timer whenever the supply falls.
     - the project's row settle_restart at every corner.
