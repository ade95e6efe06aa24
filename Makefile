# ----------------------------------------------------------------------------
# Makefile
# Netlists, benches and sign-off of the pilot-tone filter
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
PYTHON   ?= python3
JOBS     ?= $(shell nproc)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/tonepass.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES   := ota_diso ota_sido bias_core bias_trim vcm_ref supply_reset buffer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
SIM      := signoff sim $(CONFIG) -j $(JOBS)

.PHONY: all netlist extracted sim test pytest signoff sizing results timetable im3-long clean

all: netlist

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

# xschem exits 1 with no netlist where HOME has no .xschem, so make it first
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# Main job and sign-off
# ----------------------------------------------------------------------------

# The nominal run of each bench at tt, one after the other, with no mismatch
# samples; each takes one to five minutes.
QUICK := startup startup_input restart ac drift im3 blocker function

sim: netlist extracted
	@for bench in $(QUICK); do \
	    echo "make sim: $$bench at tt, nominal run"; \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 -j $(JOBS) --out build/sim/$$bench || exit 1; \
	done

sizing:
	$(PYTHON) -m tonepass.ladder

results:
	for document in README.md doc/datasheet.rst; do \
	    $(PYTHON) -m tonepass.results build/signoff/tonepass/spec/values.csv $$document \
	        signoff/tonepass.limits.toml signoff/tonepass.toml || exit 1; \
	done

# Magic's extraction of each drawn inductor, with its parallel units merged
EXTRACTED := build/extracted/ind_float.merged.spice build/extracted/ind_ground.merged.spice

extracted: $(EXTRACTED)

build/extracted/%.merged.spice: build/gds/%.gds signoff/%.toml tonepass/extracted.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m tonepass.extracted build/extracted/$*.spice $@

timetable:
	$(PYTHON) -m tonepass.timetable build/signoff/tonepass doc/bench_time.rst

# twice the settling of im3; it must agree with im3 within 1 dB
im3-long: netlist
	$(SIM) im3 im3_long --corner tt

test: pytest signoff

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist extracted
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

# one bench at tt, slow and fast, into build/GROUP/BENCH_CORNER
define at_corners
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) $(1) --corner $$corner -j 2 --out build/$(2)/$(1)_$$corner || exit 1; \
	done
endef

include $(wildcard mk/*.mk)
