# ----------------------------------------------------------------------------
# runs.mk
# Long runs outside sign-off: mismatch, trim span, crossings
# ----------------------------------------------------------------------------

RUNS      := build/runs
CROSSINGS := ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
EXTREMES  := ss_hot_low_supply,ss_cold_high_supply
SHORTEST  := ota_diso ota_sido bias_trim startup buffer vcm_ref
FIGURES   := f0_mhz gain_db ripple_db reject_500k_db reject_2m_db noise_uvrms psrr_db trim_code trim_residual_pct
comma     := ,

.PHONY: ac-mismatch-100 ac-mismatch-extremes trim-span drift noise-shares crossings long-runs

# ----------------------------------------------------------------------------
# 100 mismatch samples of the trimmed ac bench
# ----------------------------------------------------------------------------

# at slow and fast, and at the slow part's other ends, where f0 is highest and lowest
define mismatch_100
	@mkdir -p $(RUNS)
	set -o pipefail; status=0; \
	signoff sim $(CONFIG) ac --corner $(1) --samples 100 -j $(JOBS) --out $(RUNS)/$(2) \
	    | tee $(RUNS)/$(2).log || status=$$?; \
	$(PYTHON) -m tonepass.spread $(RUNS)/$(2)/spec/ac $(FIGURES) | tee $(RUNS)/$(2).md \
	    && exit $$status
endef

ac-mismatch-100: netlist extracted
	$(call mismatch_100,slow$(comma)fast,ac_mismatch_100)

ac-mismatch-extremes: netlist extracted
	$(call mismatch_100,$(EXTREMES),ac_mismatch_extremes)

# ----------------------------------------------------------------------------
# f0 of every code at 27 C and 1.8 V on each process
# ----------------------------------------------------------------------------

trim-span: netlist extracted
	@mkdir -p $(RUNS)
	set -o pipefail; signoff sim $(CONFIG) span --corner tt,slow,fast --samples 0 -j $(JOBS) --out $(RUNS)/trim_span \
	    | tee $(RUNS)/trim_span.log

# ----------------------------------------------------------------------------
# Fixed-code drift over supply and temperature, and the noise shares
# ----------------------------------------------------------------------------

drift: netlist extracted
	@mkdir -p $(RUNS)
	set -o pipefail; signoff sim $(CONFIG) drift --corner tt,slow,fast --samples 0 -j $(JOBS) --out $(RUNS)/drift \
	    | tee $(RUNS)/drift.log

noise-shares: netlist extracted
	@mkdir -p $(RUNS)
	set -o pipefail; signoff sim $(CONFIG) noise_shares --corner tt,slow,fast --samples 0 -j $(JOBS) \
	    --out $(RUNS)/noise_shares | tee $(RUNS)/noise_shares.log

# ----------------------------------------------------------------------------
# Crossed corners, each block's shortest bench and the trimmed ac and im3 benches
# ----------------------------------------------------------------------------

crossings: netlist extracted
	@mkdir -p $(RUNS)
	set -o pipefail; signoff sim signoff/extra/crossings.toml $(SHORTEST) ac im3 --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out $(RUNS)/crossings | tee $(RUNS)/crossings.log

long-runs: ac-mismatch-100 ac-mismatch-extremes trim-span drift noise-shares crossings
