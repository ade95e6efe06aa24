# ----------------------------------------------------------------------------
# model.mk
# Verilog-A model of the filter and its sweeps
# ----------------------------------------------------------------------------

MODEL_OSDI := build/model/tonepass.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/tonepass.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { cat build/model/openvaf.log; exit 1; }

# the model bench loads the compiled model
signoff: $(MODEL_OSDI)

# ----------------------------------------------------------------------------
# Sweeps on the model, outside sign-off
# ----------------------------------------------------------------------------

SWEEPS        := build/runs/model_sweeps
SWEEP_CONFIG  := build/model/sweeps.toml
CODE_CORNERS  := tt_27_180,ss_27_180,ff_27_180
PVT_CORNERS   := $(shell for p in tt ss ff; do for t in m40 27 105; do for v in 162 180 198; do \
                     printf '%s_%s_%s,' $$p $$t $$v; done; done; done | sed 's/,$$//')
IM3_CORNERS   := tt_27_180,ss_m40_162,ff_105_198

.PHONY: model-sweeps

# passband and rejections over the codes and over temperature and supply,
# IM3 over tone amplitude and spacing; tables in build/model/sweeps
model-sweeps: $(MODEL_OSDI) netlist layout
	@mkdir -p $(SWEEPS)
	$(PYTHON) -m tonepass.modelsweep config > $(SWEEP_CONFIG)
	set -o pipefail; signoff sim $(SWEEP_CONFIG) model_codes --corner $(CODE_CORNERS) --samples 0 -j $(JOBS) \
	    --out $(SWEEPS)/codes | tee $(SWEEPS)/codes.log
	set -o pipefail; signoff sim $(SWEEP_CONFIG) model_pvt --corner $(PVT_CORNERS) --samples 0 -j $(JOBS) \
	    --out $(SWEEPS)/pvt | tee $(SWEEPS)/pvt.log
	set -o pipefail; signoff sim $(SWEEP_CONFIG) model_im3 --corner $(IM3_CORNERS) --samples 0 -j $(JOBS) \
	    --out $(SWEEPS)/im3 | tee $(SWEEPS)/im3.log
	mkdir -p $(SWEEPS)/all && for bench in codes pvt im3; do \
	    ln -sfn ../$$bench/spec/model_$$bench $(SWEEPS)/all/model_$$bench; done
	$(PYTHON) -m tonepass.modelsweep tables $(SWEEPS)/all build/model/sweeps
