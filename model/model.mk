# The real-number model of the analog part (model/pavsc_model.sv), driven by the controller's RTL.
# Included by the project's Makefile.
#   make model-run CODE=15 ARGS='+vbg=1.19 +vos=-2e-3'   one run from power-up (bench/top.inc's
#        timing); prints each refresh read, the trim found and the settled V_REF. TSTOP_US sets
#        the run's length (default 266 us).
MODEL_SRC := model/pavsc_model.sv
CODE ?= 15
TSTOP_US ?= 266
ARGS ?=

build/model/pavsc_model_tb.vvp: $(RTL_SRC) $(MODEL_SRC) model/pavsc_model_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -s pavsc_model_tb -o $@ $(RTL_SRC) $(MODEL_SRC) model/pavsc_model_tb.sv

.PHONY: model-run
model-run: build/model/pavsc_model_tb.vvp
	vvp -n $< +code=$(CODE) +tstop_us=$(TSTOP_US) $(ARGS)
