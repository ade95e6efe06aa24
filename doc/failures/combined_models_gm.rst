.. ----------------------------------------------------------------------------
.. combined_models_gm.rst
.. OTA bias currents sized on the wrong model set
.. ----------------------------------------------------------------------------

==============================================
OTA bias currents sized on the wrong model set
==============================================

**Case.** The ota_diso bias currents found with the plain sky130.lib.spice corners gave a
gm 5 to 7% low in the ota_diso testbench (94.9 uS where 100 uS was set).

**Cause.** signoff simulates with the combined model set and its own start-up file, which
sets ngbehavior=hsa, and the two set-ups differ by that much for these lvt devices.

**Fix.** The bias currents were found again with the header and start-up file that signoff
writes for its runs. Every figure of the OTA testbenches now comes from signoff sim.

**Source.** Every figure here comes from the schematic netlists, in the ota_diso bench (``make ota-diso``).
