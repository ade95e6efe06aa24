.. ----------------------------------------------------------------------------
.. model_dc_sweep_iterations.rst
.. Third-order sweeps fell back to gmin stepping
.. ----------------------------------------------------------------------------

==============================================
Third-order sweeps fell back to gmin stepping
==============================================

**Case.** The first model bench took 11 minutes at tt. Its nine DC sweeps, which fit each
stage's third-order term, took about a minute each, and the log showed gmin stepping at every
one of the 283 points.

**Cause.** A DC sweep allows 50 Newton iterations a point (itl2). The beta multiplier and the
trim tree need more than that after each step, so every point fell back to gmin stepping.

**Fix.** Only the IM3 sweep outside sign-off measures the third-order terms, since the
agreement row is small signal, and the model bench takes about one minute a corner. The block
bench raises itl1 and itl2 to 400 once the deck is loaded. Run by hand from the run folder,
that takes a sweep of 25 points to a few seconds with no gmin stepping. Under signoff's own
start-up file (it sets ngbehavior=hsa among other settings) every point still falls back to
gmin stepping, so the IM3 sweep takes close to an hour a corner. Which of its settings causes
this was not isolated, and the sweep is left to run that long.

**Source.** ``signoff sim signoff/tonepass.toml model --corner tt --samples 0`` and its
blocks.log.
