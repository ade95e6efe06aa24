.. ----------------------------------------------------------------------------
.. block_bench_undrawn_cells.rst
.. Inductor benches held cells with no layout
.. ----------------------------------------------------------------------------

==========================================
Inductor benches held cells with no layout
==========================================

**Case.** ``signoff run signoff/ind_ground.toml`` and ``signoff run signoff/ind_float.toml``
ended SIGNOFF FAIL on the spec check, with the item "bias_core, bias_trim, vcm_ref has no
layout yet; met on the schematic", although every loss figure lay inside the window.

**Cause.** Each block bench simulated bias_core, bias_trim and vcm_ref on their schematics,
searched its own trim code on its resonator and fed the inductor the tree's currents at that
code. A row of an analog configuration is judged on extracted netlists, so a bench that holds
an undrawn cell cannot meet it. The code of the bench's own search also need not be the one
that the filter chooses at the same corner.

**Fix.** Each bench holds only its drawn cell, with ideal sources for ibz, ibx and VCM. The
values come from benches/inductor_bias.csv, one row a locked corner, which ``make
inductor-bias`` writes from the filter's own trim search on the bias schematics and the tree
and vcm_ref at the chosen code and the corner. The table records a hash of each bias
schematic, and the bench refuses a table made from other schematics or a row whose supply or
temperature differs from the run's, so the stale currents of "Block benches fed stale bias
currents" cannot come back unseen, and the table also records the trim target. With the
target then at 0.982 MHz both configurations ended SIGNOFF PASS, and the extracted
ind_ground read -0.174, +0.224, -0.478, -0.044 and +0.528 % at tt, slow, fast,
ss_cold_high_supply and ss_hot_low_supply. With the target at 1.000 MHz the fast corner takes
code 3, where the grounded inductor's bench is open ("Second operating point of the grounded
inductor"), and ind_float reads as in "Floating inductor loss past the window when hot".

**Source.** ``signoff run signoff/ind_ground.toml`` and ``signoff run signoff/ind_float.toml``
on the extracted layouts, before and after the change, and ``make inductor-bias``.
