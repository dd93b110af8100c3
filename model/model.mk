# ==================================================================================================
# model/model.mk
# Real-number model run with the controller
# ==================================================================================================
MODEL_SRC := model/pavsc_model.sv
MODEL_TB  := model/pavsc_model_tb.sv
MODEL_INC := model/pavsc_model_harness.svh
CODE      ?= 15
TSTOP_US  ?= 264
ARGS      ?=

build/model/pavsc_model_tb.vvp: $(RTL_SRC) $(MODEL_SRC) $(MODEL_TB) $(MODEL_INC)
	@mkdir -p build/model
	iverilog -g2012 -Wall -I model -s pavsc_model_tb -o $@ $(RTL_SRC) $(MODEL_SRC) $(MODEL_TB)

.PHONY: model-run
model-run: build/model/pavsc_model_tb.vvp
	vvp -n $< +code=$(CODE) +tstop_us=$(TSTOP_US) $(ARGS)

# ---- Long record of the hold's noise weighting ---------------------------------------------------
NOISE_TB  := model/pavsc_model_noise_tb.sv
NOISE_LOG ?= build/model/noise.log
VN_RMS    ?= 1e-3
SEED      ?= 1
TAU_R     ?=
PERIODS   ?= 3000

# Take the last ratio line and accept only a plain decimal, so that a missing or garbled figure
# fails rather than comparing as text.
NOISE_CHECK = awk '/^ratio = / { r = $$3 } \
  END { if (r !~ /^[0-9]+\.[0-9]+$$/) { print "model-noise: no ratio in $(NOISE_LOG)"; exit 1 } \
        if (r + 0 < 0.9 || r + 0 > 1.1) { print "model-noise: ratio " r " outside 0.9-1.1"; exit 1 } \
        print "model-noise: ratio " r " inside 0.9-1.1" }' $(NOISE_LOG)

build/model/pavsc_model_noise_tb.vvp: $(RTL_SRC) $(MODEL_SRC) $(NOISE_TB) $(MODEL_INC)
	@mkdir -p build/model
	iverilog -g2012 -Wall -I model -s pavsc_model_noise_tb -o $@ $(RTL_SRC) $(MODEL_SRC) $(NOISE_TB)

.PHONY: model-noise model-noise-check
model-noise: build/model/pavsc_model_noise_tb.vvp
	@mkdir -p $(dir $(NOISE_LOG))
	set -o pipefail; vvp -n $< +code=$(CODE) +vn_rms=$(VN_RMS) +seed=$(SEED) +periods=$(PERIODS) \
	  $(if $(TAU_R),+tau_r=$(TAU_R)) $(ARGS) | tee $(NOISE_LOG)
	@$(NOISE_CHECK)

model-noise-check:
	@$(NOISE_CHECK)
