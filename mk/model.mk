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
SWEEP_TABLES  := build/model/sweeps
PROCESSES     := tt_27_180,ss_27_180,ff_27_180
IM3_CORNERS   := tt_27_180,ss_m40_162,ff_105_198

.PHONY: model-sweeps model-pvt model-drift

$(SWEEP_CONFIG): tonepass/modelsweep.py
	@mkdir -p $(@D)
	$(PYTHON) -m tonepass.modelsweep config > $@

# the model at nine points of temperature and supply, at the code that each
# process chose at 27 C and 1.8 V
model-pvt: $(MODEL_OSDI) $(SWEEP_CONFIG) netlist extracted
	@mkdir -p $(SWEEPS)
	set -o pipefail; signoff sim $(SWEEP_CONFIG) model_pvt --corner $(PROCESSES) --samples 0 -j $(JOBS) \
	    --out $(SWEEPS)/pvt | tee $(SWEEPS)/pvt.log

# the model's fixed-code drift beside the transistors' drift bench
model-drift: model-pvt drift
	$(PYTHON) -m tonepass.modelsweep drift $(SWEEPS)/pvt/spec/model_pvt $(RUNS)/drift/spec/drift \
	    $(SWEEP_TABLES)/drift.csv

# passband and rejections over the codes, IM3 over tone amplitude and
# spacing; tables in build/model/sweeps
model-sweeps: model-drift
	set -o pipefail; signoff sim $(SWEEP_CONFIG) model_codes --corner $(PROCESSES) --samples 0 -j $(JOBS) \
	    --out $(SWEEPS)/codes | tee $(SWEEPS)/codes.log
	set -o pipefail; signoff sim $(SWEEP_CONFIG) model_im3 --corner $(IM3_CORNERS) --samples 0 -j $(JOBS) \
	    --out $(SWEEPS)/im3 | tee $(SWEEPS)/im3.log
	mkdir -p $(SWEEPS)/all && for bench in codes pvt im3; do \
	    ln -sfn ../$$bench/spec/model_$$bench $(SWEEPS)/all/model_$$bench; done
	$(PYTHON) -m tonepass.modelsweep tables $(SWEEPS)/all $(SWEEP_TABLES)
