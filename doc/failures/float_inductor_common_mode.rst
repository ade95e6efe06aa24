.. ----------------------------------------------------------------------------
.. float_inductor_common_mode.rst
.. Floating inductor testbench without a common-mode path
.. ----------------------------------------------------------------------------

======================================================
Floating inductor testbench without a common-mode path
======================================================

**Case.** The first inductor testbench tied p and n of ind_float to VCM through 10 GOhm
each. At the fast corner p and n settled 35 mV apart and the measured Q was 1.7.

**Cause.** The VDTA fixes only p - n. The common mode of the two ports is set by the DC
currents of the two x outputs, whose output resistance is several MOhm, so a small
systematic current moves both ports towards a rail and some stages leave saturation.

**Fix.** The testbench holds (p + n) / 2 at VCM with an ideal common-mode servo that draws
equal currents from both ports and does not load the differential impedance. In the
filter, n1 has Gs and L1 to VCM, which gives the same path.

**Source.** Every figure here comes from the schematic netlists, in the inductor bench at fast (``make ota-inductor``).
