# ==================================================================================================
# rtl/rtl.mk
# Controller image, reset test and self-checking bench
# ==================================================================================================
RTL_SRC := rtl/pavsc_ctrl.sv

# ---- Icarus image for d_cosim --------------------------------------------------------------------
.PHONY: rtl
rtl: build/rtl/pavsc_ctrl.vvp

build/rtl/pavsc_ctrl.vvp: $(RTL_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s pavsc_ctrl -o $@ $(RTL_SRC)

# ---- Reset test ----------------------------------------------------------------------------------
CTRL_RESET_SRC := $(RTL_SRC) bench/ctrl_reset_tb.sv

.PHONY: ctrl-reset
ctrl-reset:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ctrl_reset_tb -o build/rtl/ctrl_reset.vvp $(CTRL_RESET_SRC)
	vvp -n build/rtl/ctrl_reset.vvp

# ---- Self-checking bench around the model --------------------------------------------------------
CTRL_BENCH_SRC := $(RTL_SRC) model/pavsc_model.sv bench/ctrl_bench.sv

build/rtl/ctrl_bench.vvp: $(CTRL_BENCH_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ctrl_bench_tb -o $@ $(CTRL_BENCH_SRC)

.PHONY: ctrl-bench ctrl-bench-image
ctrl-bench-image: build/rtl/ctrl_bench.vvp

ctrl-bench: build/rtl/ctrl_bench.vvp
	vvp -n build/rtl/ctrl_bench.vvp
