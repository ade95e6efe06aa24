.. ----------------------------------------------------------------------------
.. ac_noise_files.rst
.. Per-device noise written by every ac run
.. ----------------------------------------------------------------------------

========================================
Per-device noise written by every ac run
========================================

**Case.** Each run of the ac bench took about 106 s at tt, of which about 42 s wrote twelve
per-device noise files of about 1 MB, on every corner and every mismatch sample, while no row
read them.

**Cause.** The bench printed each stage's share of the noise on every run, for the noise
budget, and the shares came from ngspice's per-device noise vectors.

**Fix.** The ac bench writes only the total output noise. The stage shares are a bench of
their own, noise_shares, which ``make noise-shares`` runs at tt, slow and fast outside CI.

**Source.** ``signoff sim signoff/tonepass.toml ac --corner tt --samples 0`` before and after,
schematic with ind_float extracted.
