# ----------------------------------------------------------------------------
# bias.mk
# Block benches of the bias, reference and buffer cells
# ----------------------------------------------------------------------------

BIAS_CORNERS := tt slow fast
BIAS_CELLS   := bias_core bias_trim vcm_ref buffer

.PHONY: bias-schematics bias-startup bias-trim bias-buffer bias-vcm bias-benches

# Rewrites the four schematics from their size tables
bias-schematics:
	$(PYTHON) xschem/bias_cells.py

# ----------------------------------------------------------------------------
# Benches, each at tt, slow and fast
# ----------------------------------------------------------------------------

bias-startup: build/netlist/bias_core.spice build/netlist/bias_trim.spice
	for corner in $(BIAS_CORNERS); do \
	    signoff sim $(CONFIG) startup --corner $$corner -j 2 --out build/bias/startup_$$corner || exit 1; \
	done

bias-trim: build/netlist/bias_core.spice build/netlist/bias_trim.spice
	for corner in $(BIAS_CORNERS); do \
	    signoff sim $(CONFIG) bias_trim --corner $$corner -j 2 --out build/bias/bias_trim_$$corner || exit 1; \
	done

bias-buffer: build/netlist/buffer.spice
	for corner in $(BIAS_CORNERS); do \
	    signoff sim $(CONFIG) buffer --corner $$corner -j 2 --out build/bias/buffer_$$corner || exit 1; \
	done

bias-vcm: build/netlist/vcm_ref.spice
	for corner in $(BIAS_CORNERS); do \
	    signoff sim $(CONFIG) vcm_ref --corner $$corner -j 2 --out build/bias/vcm_ref_$$corner || exit 1; \
	done

bias-benches: bias-trim bias-buffer bias-vcm bias-startup
