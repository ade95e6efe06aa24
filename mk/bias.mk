# ----------------------------------------------------------------------------
# bias.mk
# Block benches of the bias, reference and buffer cells
# ----------------------------------------------------------------------------

.PHONY: bias-schematics bias-startup bias-trim bias-span bias-buffer bias-vcm bias-benches

# Rewrites the five schematics from their size tables
bias-schematics:
	$(PYTHON) xschem/bias_cells.py

# ----------------------------------------------------------------------------
# Benches, each at tt, slow and fast
# ----------------------------------------------------------------------------

bias-startup: build/netlist/bias_core.spice build/netlist/bias_trim.spice build/netlist/buffer.spice \
	    build/netlist/vcm_ref.spice build/netlist/supply_reset.spice
	$(call at_corners,startup,bias)

bias-trim: netlist
	$(call at_corners,bias_trim,bias)

# f0 of every code in the whole filter at 27 C and 1.8 V, about 15 minutes a
# corner
bias-span: netlist
	$(call at_corners,span,bias)

bias-buffer: build/netlist/buffer.spice
	$(call at_corners,buffer,bias)

bias-vcm: build/netlist/vcm_ref.spice build/netlist/supply_reset.spice
	$(call at_corners,vcm_ref,bias)

bias-benches: bias-trim bias-buffer bias-vcm bias-startup
