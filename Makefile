# pavsc: netlists, the controller for ngspice, the tests and the sign-off.
#   make            netlists of the leaf cells, the drawn cells' GDS and the controller's Icarus image
#   make vref       the whole circuit at typical, code 15: prints V_REF (the main job)
#   make model-run  the real-number model driven by the controller (CODE=, ARGS='+vbg=...')
#   make test       the measurement tests and the whole sign-off run (what CI runs)
#   make layout     the drawn leaf cells of the core (Magic, layout/pavsc_core.tcl) as GDS
#   make layout-png one small PNG of each drawn cell for the datasheet (KLayout)
#   make plots      the datasheet's curves, from the tables of the last sign-off run (make test)
#   make sheet      the datasheet's row tables, from the spec/table.md of the last sign-off run
#   make ctrl-bench the controller's self-checking bench around the model (prints failures = N)
#   make crossings  each block's shortest bench at the crossed corners, once, outside CI
#                   (crossings/pavsc_crossings.toml; log in build/crossings.log)
#   make flow       the controller through the kit's stock OpenROAD flow (flow/flow.mk)
#   make flow-figures  that run, its slack at each corner and the kit's DRC on its GDS: prints
#                   the three figures of the bench 'flow'
SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
CONFIG := signoff/pavsc.toml
# every configuration in signoff/: the drawn core's cells alone, then the whole IP
CONFIGS := signoff/pavsc_core.toml signoff/pavsc.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := pavsc_switches pavsc_caparray pavsc_ota pavsc_rampsink pavsc_ibias
LAYOUT_GDS := $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))
PYTHON_EXE ?= python3

.PHONY: all netlists layout layout-png plots sheet pytest signoff test vref crossings clean
all: netlists layout rtl

netlists: $(NETLISTS)

# Each leaf cell is netlisted as a .subckt whose ports follow the pin order in its schematic.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# The drawn cells: one Magic script a cell (layout/CELL.tcl), each writing build/layout/CELL.gds
# and its log build/layout/CELL.log. Always rerun (under a second a cell); a cell whose GDS is
# missing afterwards fails.
layout:
	@mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	@for c in $(LAYOUT_CELLS); do \
	  echo "magic layout/$$c.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$c.tcl </dev/null >build/layout/$$c.log 2>&1; \
	  test -s build/layout/$$c.gds || { echo "layout: build/layout/$$c.gds was not written (build/layout/$$c.log)"; exit 1; }; \
	done

layout-png: layout
	@mkdir -p doc/img
	for c in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/png.py build/layout/$$c.gds doc/img/$${c}_layout.png || exit 1; done

include rtl/rtl.mk
include model/model.mk
include flow/flow.mk

pytest:
	python3 -m pytest -q tests

# The whole sign-off of each configuration; the last line of each is its verdict. Only SIGNOFF
# PASS is signed off. signoff exits 0 on PASS and OPEN (every failure on signoff/pending); the
# last line says which, and any other last line fails here.
signoff: all
	@for c in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$c .toml).log; \
	  set -o pipefail; signoff run $$c 2>&1 | tee $$log || exit 1; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN) ' \
	    || { echo "signoff: the last line of $$c is not SIGNOFF PASS or SIGNOFF OPEN"; exit 1; }; \
	done

test: pytest signoff

# The crossings (specification, "The check"): slow and cold at 3.6 V, fast and hot at 3.0 V, and
# passives against transistors. Not part of `make test`; its results are kept in
# doc/notes/crossings.md. Two cores at most; the exit status is signoff's.
CROSSINGS := crossings/pavsc_crossings.toml
crossings: all
	@mkdir -p build
	set -o pipefail; signoff run -j 2 $(CROSSINGS) 2>&1 | tee build/crossings.log

vref: all
	signoff sim $(CONFIG) top15 --corner typical --samples 0

clean:
	rm -rf build

# The datasheet's row tables from the last `make test`: each configuration's spec/table.md, with the
# row's name and what its bench simulates, between that table's markers in doc/datasheet.md (and
# the whole IP's in README.md).
sheet:
	python3 -m pavsc.sheet signoff/pavsc_core.toml build/signoff/pavsc_core/spec/table.md doc/datasheet.md
	python3 -m pavsc.sheet signoff/pavsc.toml build/signoff/pavsc/spec/table.md doc/datasheet.md
	python3 -m pavsc.sheet signoff/pavsc.toml build/signoff/pavsc/spec/table.md README.md

# The datasheet's curves from the tables and logs that the last `make test` left.
RUNS := build/signoff/pavsc/spec
plots:
	@mkdir -p doc/img
	python3 -m pavsc.plots $(RUNS)/top15/typical/top.txt \
	  "top15, typical: from enable (whole circuit; OTA, array and switches extracted)" doc/img/top15_typical.png
	python3 -m pavsc.plots step $(RUNS)/code_step_up/typical/step.txt $(RUNS)/code_step_down/typical/step.txt \
	  "code_step_up and code_step_down, typical: a code change in sleep" doc/img/code_step_typical.png
	python3 -m pavsc.plots codes $(RUNS) \
	  "model: settled VREF at each code (quantities from block benches at each corner)" doc/img/model_codes.png
	python3 -m pavsc.plots temp $(RUNS) \
	  "tc: settled VREF at code 15 against temperature (whole circuit)" doc/img/tc_temperature.png
	python3 -m pavsc.plots current $(RUNS)/top15/typical/top.txt \
	  "top15, typical: supply current by phase of the last steady period" doc/img/current_by_phase.png
	python3 -m pavsc.plots noise $(RUNS) \
	  "noise: the terms of the estimate at code 15 (.noise plus kT/C)" doc/img/noise_terms.png

