# ----------------------------------------------------------------------------
# layout.mk
# Drawn inductors, their pictures and bias table
# ----------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE  ?= $(PYTHON)
DRAWN       := ind_float ind_ground
LAYOUT_GDS  := $(DRAWN:%=build/gds/%.gds)
LAYOUT_PNG  := $(DRAWN:%=doc/images/%_layout.png)

.PHONY: layout picture inductor-bias

layout: $(LAYOUT_GDS)

picture: $(LAYOUT_PNG)

# The device tables are copied from the OTA schematics, so the GDS does not
# depend on the netlists.
build/gds/%.gds: layout/%.tcl layout/units.tcl layout/ota_devices.tcl
	@mkdir -p build/gds build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	    < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

doc/images/%_layout.png: build/gds/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# sign-off reads the GDS
signoff: $(LAYOUT_GDS)

# ----------------------------------------------------------------------------
# Bias table of the inductor benches
# ----------------------------------------------------------------------------

# The filter's trim search at each locked corner, then the tree's currents and
# vcm_ref's level at the chosen code, written to benches/inductor_bias.csv.
# Each corner takes a few minutes on one core.
LOCKED_CORNERS    := tt,slow,fast,ss_cold_high_supply,ss_hot_low_supply
INDUCTOR_BIAS_RUN := build/runs/inductor_bias

inductor-bias: netlist extracted
	@mkdir -p $(dir $(INDUCTOR_BIAS_RUN))
	set -o pipefail; signoff sim signoff/extra/inductor_bias.toml inductor_bias --corner $(LOCKED_CORNERS) \
	    --samples 0 -j $(JOBS) --out $(INDUCTOR_BIAS_RUN) | tee $(INDUCTOR_BIAS_RUN).log
	$(PYTHON) -m tonepass.inductorbias table $(INDUCTOR_BIAS_RUN)
