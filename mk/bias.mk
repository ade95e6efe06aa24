# ----------------------------------------------------------------------------
# bias.mk
# Block benches of the bias, reference and buffer cells
# ----------------------------------------------------------------------------

.PHONY: bias-schematics bias-startup bias-trim bias-buffer bias-vcm bias-benches

# Rewrites the four schematics from their size tables
bias-schematics:
	$(PYTHON) xschem/bias_cells.py

# ----------------------------------------------------------------------------
# Benches, each at tt, slow and fast
# ----------------------------------------------------------------------------

bias-startup: build/netlist/bias_core.spice build/netlist/bias_trim.spice
	$(call at_corners,startup,bias)

bias-trim: build/netlist/bias_core.spice build/netlist/bias_trim.spice
	$(call at_corners,bias_trim,bias)

bias-buffer: build/netlist/buffer.spice
	$(call at_corners,buffer,bias)

bias-vcm: build/netlist/vcm_ref.spice
	$(call at_corners,vcm_ref,bias)

bias-benches: bias-trim bias-buffer bias-vcm bias-startup
