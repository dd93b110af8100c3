# ==================================================================================================
# model/model.mk
# Real-number model run with the controller
# ==================================================================================================
MODEL_SRC := model/pavsc_model.sv
MODEL_TB  := model/pavsc_model_tb.sv
CODE      ?= 15
TSTOP_US  ?= 266
ARGS      ?=

build/model/pavsc_model_tb.vvp: $(RTL_SRC) $(MODEL_SRC) $(MODEL_TB)
	@mkdir -p build/model
	iverilog -g2012 -Wall -s pavsc_model_tb -o $@ $(RTL_SRC) $(MODEL_SRC) $(MODEL_TB)

.PHONY: model-run
model-run: build/model/pavsc_model_tb.vvp
	vvp -n $< +code=$(CODE) +tstop_us=$(TSTOP_US) $(ARGS)
