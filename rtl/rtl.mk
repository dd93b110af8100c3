# pavsc controller: the compiled Icarus image that ngspice's d_cosim (simulation="ivlng") loads.
# Included by the project's Makefile; `make rtl` builds it.
RTL_SRC := rtl/pavsc_ctrl.sv

.PHONY: rtl
rtl: build/rtl/pavsc_ctrl.vvp

build/rtl/pavsc_ctrl.vvp: $(RTL_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s pavsc_ctrl -o $@ $(RTL_SRC)

# The controller's reset test (bench/ctrl_reset_tb.sv): prints unknown_outputs = N.
.PHONY: ctrl-reset
ctrl-reset:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ctrl_reset_tb -o build/rtl/ctrl_reset.vvp $(RTL_SRC) bench/ctrl_reset_tb.sv
	vvp -n build/rtl/ctrl_reset.vvp

# The controller's self-checking bench (bench/ctrl_bench.sv) around the real-number model of the
# analog part: prints 'FAIL <check>: ...' for each failure and 'failures = N'.
CTRL_BENCH_SRC := $(RTL_SRC) model/pavsc_model.sv bench/ctrl_bench.sv

build/rtl/ctrl_bench.vvp: $(CTRL_BENCH_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ctrl_bench_tb -o $@ $(CTRL_BENCH_SRC)

.PHONY: ctrl-bench ctrl-bench-image
ctrl-bench-image: build/rtl/ctrl_bench.vvp

ctrl-bench: build/rtl/ctrl_bench.vvp
	vvp -n build/rtl/ctrl_bench.vvp
