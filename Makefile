# ==================================================================================================
# Makefile
# Netlists, layout, logic, tests and sign-off
# ==================================================================================================
SHELL        := /bin/bash
export PDK   := ihp-sg13g2
XSCHEMRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SCH          := $(wildcard xschem/*.sch)
NETLISTS     := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
LAYOUT_CELLS := pavsc_switches pavsc_caparray pavsc_ota pavsc_rampsink pavsc_ibias
LAYOUT_GDS   := $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))
CONFIG       := signoff/pavsc.toml
CONFIGS      := signoff/pavsc_core.toml signoff/pavsc_crossing.toml signoff/pavsc.toml
CROSSINGS    := crossings/pavsc_crossings.toml
RUNS         := build/signoff/pavsc/spec
CORE_RUNS    := build/signoff/pavsc_core/spec
CROSS_RUNS   := build/signoff/pavsc_crossing/spec
PYTHON_EXE   ?= python3

.PHONY: all netlists layout layout-png plots sheet pytest signoff test vref crossings corner-samples clean
all: netlists layout rtl

netlists: $(NETLISTS)

# ---- Netlists and layout -------------------------------------------------------------------------
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# Rerun the layout scripts every time, because each takes under a second and a stale GDS would
# hide a change.
layout:
	@mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	@for c in $(LAYOUT_CELLS); do \
	  echo "magic layout/$$c.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$c.tcl </dev/null \
	    >build/layout/$$c.log 2>&1; \
	  test -s build/layout/$$c.gds \
	    || { echo "layout: build/layout/$$c.gds was not written (build/layout/$$c.log)"; exit 1; }; \
	done

layout-png: layout
	@mkdir -p doc/img
	for c in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) layout/png.py build/layout/$$c.gds doc/img/$${c}_layout.png || exit 1; \
	done

# ---- Logic, model and flow -----------------------------------------------------------------------
include rtl/rtl.mk
include model/model.mk
include flow/flow.mk

# ---- Tests and sign-off --------------------------------------------------------------------------
pytest:
	python3 -m pytest -q tests

# Run the drawn core's configuration and the cold crossing's beside the whole reference's, because
# their runs fill the cores that the whole-circuit runs leave; the crossing's four whole-circuit
# runs go two at a time. Read each verdict from its last line, because signoff exits 0 on OPEN as
# well as on PASS.
signoff: all
	@signoff run signoff/pavsc_core.toml > build/signoff-pavsc_core.log 2>&1 & core=$$!; \
	signoff run -j 2 signoff/pavsc_crossing.toml > build/signoff-pavsc_crossing.log 2>&1 & cross=$$!; \
	set -o pipefail; signoff run signoff/pavsc.toml 2>&1 | tee build/signoff-pavsc.log; \
	status=$$?; wait $$core || status=1; wait $$cross || status=1; \
	cat build/signoff-pavsc_core.log build/signoff-pavsc_crossing.log; \
	for c in $(CONFIGS); do \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN) ' \
	    || { echo "signoff: the last line of $$c is not SIGNOFF PASS or SIGNOFF OPEN"; status=1; }; \
	done; \
	exit $$status

test: pytest signoff

# ---- Runs outside CI -----------------------------------------------------------------------------
crossings: all
	@mkdir -p build
	set -o pipefail; signoff run -j 2 $(CROSSINGS) 2>&1 | tee build/crossings.log

# top15's mismatch samples at the two outer corners, into a folder of their own, because the
# sign-off's records in build/signoff feed the datasheet.
corner-samples: all
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG) top15 --corner slow_cold,fast_hot --samples 8 -j 4 \
	  --out build/corner-samples 2>&1 | tee build/corner-samples.log

vref: all
	signoff sim $(CONFIG) top15 --corner typical --samples 0

clean:
	rm -rf build

# ---- Datasheet tables and curves from the last sign-off ------------------------------------------
sheet:
	python3 -m pavsc.sheet signoff/pavsc_core.toml $(CORE_RUNS)/table.md doc/datasheet.md
	python3 -m pavsc.sheet signoff/pavsc_crossing.toml $(CROSS_RUNS)/table.md doc/datasheet.md
	python3 -m pavsc.sheet signoff/pavsc.toml $(RUNS)/table.md doc/datasheet.md
	python3 -m pavsc.sheet --specification signoff/pavsc.toml $(RUNS)/table.md README.md

plots:
	@mkdir -p doc/img
	python3 -m pavsc.plots $(RUNS)/top15/typical/top.txt \
	  "top15, typical: from enable (whole circuit; OTA, array and switches extracted)" doc/img/top15_typical.png
	python3 -m pavsc.plots step \
	  $(RUNS)/code_step_up/typical/step.txt $(RUNS)/code_step_down/typical/step.txt \
	  "code_step_up and code_step_down, typical: a code change in sleep" doc/img/code_step_typical.png
	python3 -m pavsc.plots codes $(RUNS) \
	  "model: settled VREF at each code (quantities from block benches at each corner)" doc/img/model_codes.png
	python3 -m pavsc.plots temp $(RUNS) \
	  "tc: settled VREF at code 15 against temperature (whole circuit)" doc/img/tc_temperature.png
	python3 -m pavsc.plots current $(RUNS)/top15/typical/top.txt \
	  "top15, typical: supply current by phase of the last steady period" doc/img/current_by_phase.png
	python3 -m pavsc.plots noise $(RUNS) \
	  "noise: the terms of the estimate at code 15 (.noise, kT/C and the measured hold)" doc/img/noise_terms.png
	python3 -m pavsc.plots hold $(RUNS) \
	  "noise, kick run: VREF after 250 fC taken from C_L (whole circuit, code 15)" doc/img/hold_kick.png

