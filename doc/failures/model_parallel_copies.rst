.. ----------------------------------------------------------------------------
.. model_parallel_copies.rst
.. Model bench stopped at the AC-coupled input
.. ----------------------------------------------------------------------------

============================================
Model bench stopped at the AC-coupled input
============================================

**Case.** Once IN reached Gin through Cin and Cdiv, with Rin to VCM and Gin built as two
ota_diso copies on ib_gin, the model bench stopped at tt after the trim search, before any
block was fitted: "xginb and xgina both take the model's place s".

**Cause.** The bench gave every instance of the top level a place of its own, found from its
cell and the ladder nets it touches. Gin's gates now sit on gin, which was no net of the
model, so each copy looked like a Gs on n1 alone, and two instances cannot take one place.
The input capacitors also fell into the one group of passives, which the bench expected on
n1, nm and n3 only, and which now needed a fourth small-signal round.

**Fix.** gin is a node of the model (g), with Cin, Cdiv, Rin and Gin's gate capacitance in its
equations. Instances of one cell on exactly the same nets and parameters form one group, which
shares its nets in the block deck, so the copies are measured together on their own bias
output and their admittances are summed as they sit. Passives are grouped by the signal nets
that they share: the input network, C1, and C2 with C3 form three groups, and the bench keeps
its three rounds. The model then agrees with the transistors within 0.036 % on f0 and 0.06 dB
on gain at tt, code 8.

**Source.** ``signoff sim signoff/tonepass.toml model --corner tt --samples 0 -j 1`` before
and after the change, schematic netlists with ind_float extracted.
