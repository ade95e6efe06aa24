.. ----------------------------------------------------------------------------
.. cascode_bias_window.rst
.. Supply sensitivity of plain mirrors and the cascode window
.. ----------------------------------------------------------------------------

==========================================================
Supply sensitivity of plain mirrors and the cascode window
==========================================================

**Case.** A plain beta multiplier with L = 1 to 4 devices moved its current by 4 to 7%
between 1.62 and 1.98 V, before any trim or tree mirror was added. The lvt NMOS output
conductance is 8%/V even at L = 4 in moderate inversion.

**Cause.** Every mirror output in the bias path sees a VDS that follows VDD, and six such
stages add up.

**Fix.** Every mirror is a self-biased cascode: the input current flows through a
res_high_po between the cascode gate and the mirror gate. The drop must lie between the
VDS the mirror device needs and the threshold of the input cascode. A drop of 0.26 V at ff
and 105 C put the input cascode near the edge and moved the ratio by 2%, so the
resistors were shortened (40 um in the trim stages, 30 um in the tree), and the cascodes
were made 16 times wider in W/L than the copies, which raises the copies' VDS. The tree
current now moves by 1.6 to 2.7% over the supply range.

**Source.** Every figure here comes from the schematic netlists, in the bias_trim bench at tt, slow and fast (``make bias-trim``) and the supply sweeps of bias_core in the same deck.
