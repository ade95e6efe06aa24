# ----------------------------------------------------------------------------
# runs.mk
# Long runs outside sign-off: mismatch, trim span, crossings
# ----------------------------------------------------------------------------

RUNS      := build/runs
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
SHORTEST  := ota_diso ota_sido inductor ind_float bias_trim startup buffer vcm_ref
FIGURES   := f0_mhz gain_db ripple_db reject_500k_db reject_2m_db noise_uvrms trim_code trim_residual_pct

.PHONY: ac-mismatch-100 trim-span crossings long-runs

# ----------------------------------------------------------------------------
# 100 mismatch samples of the trimmed ac bench at slow and fast
# ----------------------------------------------------------------------------

ac-mismatch-100: netlist layout
	@mkdir -p $(RUNS)
	set -o pipefail; status=0; \
	signoff sim $(CONFIG) ac --corner slow,fast --samples 100 -j $(JOBS) --out $(RUNS)/ac_mismatch_100 \
	    | tee $(RUNS)/ac_mismatch_100.log || status=$$?; \
	$(PYTHON) -m tonepass.spread $(RUNS)/ac_mismatch_100/spec/ac $(FIGURES) | tee $(RUNS)/ac_mismatch_100.md \
	    && exit $$status

# ----------------------------------------------------------------------------
# f0 of every code at 27 C and 1.8 V on each process
# ----------------------------------------------------------------------------

trim-span: netlist layout
	@mkdir -p $(RUNS)
	set -o pipefail; signoff sim $(CONFIG) span --corner tt,slow,fast --samples 0 -j $(JOBS) --out $(RUNS)/trim_span \
	    | tee $(RUNS)/trim_span.log

# ----------------------------------------------------------------------------
# Crossed corners, each block's shortest bench and the trimmed ac bench
# ----------------------------------------------------------------------------

crossings: netlist layout
	@mkdir -p $(RUNS)
	set -o pipefail; signoff sim signoff/extra/crossings.toml $(SHORTEST) ac --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out $(RUNS)/crossings | tee $(RUNS)/crossings.log

long-runs: ac-mismatch-100 trim-span crossings
