.. ----------------------------------------------------------------------------
.. nf_ratio_corners.rst
.. Mirror ratios made with nf drift at ss and ff
.. ----------------------------------------------------------------------------

=============================================
Mirror ratios made with nf drift at ss and ff
=============================================

**Case.** The first bias_trim built each mirror group as one device with nf set to its
finger count (7 fixed fingers against 1 switched finger, for example). At tt every finger
carried the same current, but at slow the single switched finger of stage 1 carried 6%
less than a finger of the fixed group, with equal gate and drain voltages.

**Cause.** The kit's ss and ff corner shifts depend on the total width of a device, so a
finger of a W = 7, nf = 7 device does not carry the current of a W = 1, nf = 1 device. A
direct comparison gave equal finger currents at tt and up to 7% apart at the slow and
fast corners.

**Fix.** Every device that sets a ratio is a repeated copy of one geometry (bias_core MN2,
the trim stages, the tree and the buffer mirror). Cascodes, which do not set a ratio, stay
single devices with nf.

**Source.** Every figure here comes from the schematic netlists, in the bias_trim bench at tt, slow and fast (``make bias-trim``).
