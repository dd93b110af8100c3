# pavsc: netlists, the controller for ngspice, the tests and the sign-off.
#   make            netlists of the leaf cells and the controller's Icarus image
#   make vref       the whole circuit at typical, code 15: prints V_REF (the main job)
#   make test       the measurement tests and the whole sign-off run (what CI runs)
#   make layout-ota the drawn OTA alone (Magic, layout/pavsc_ota.tcl) as build/layout/pavsc_ota.gds
SHELL := /bin/bash
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
CONFIG := signoff/pavsc.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists schematics layout-ota layout-ota-png pytest signoff test vref clean
all: netlists rtl

netlists: $(NETLISTS)

# The generated leaf schematics (each says so) come from the device lists in xschem/gen/cells.py.
schematics:
	python3 xschem/gen/cells.py

# Each leaf cell is netlisted as a .subckt whose ports follow the pin order in its schematic.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# The drawn OTA on its own: layout/ota_main.tcl runs draw_pavsc_ota (layout/pavsc_ota.tcl) and
# writes its GDS; always rerun (a second); signoff/pavsc_ota.toml judges it.
layout-ota:
	@mkdir -p build/layout
	rm -f build/layout/pavsc_ota.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_main.tcl </dev/null >build/layout/magic_ota.log 2>&1
	@test -s build/layout/pavsc_ota.gds || { echo "layout-ota: build/layout/pavsc_ota.gds was not written (build/layout/magic_ota.log)"; exit 1; }

layout-ota-png: layout-ota
	@mkdir -p doc/img
	$(PYTHON_EXE) layout/png.py build/layout/pavsc_ota.gds doc/img/pavsc_ota_layout.png

include rtl/rtl.mk

pytest:
	python3 -m pytest -q tests

# The whole sign-off; its last line is the verdict. Only SIGNOFF PASS is signed off.
# signoff exits 0 on PASS and OPEN (every failure on signoff/pending); the last line says which.
signoff: all
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN) ' \
	  || { echo "signoff: the last line is not SIGNOFF PASS or SIGNOFF OPEN"; exit 1; }

test: pytest signoff

vref: all
	signoff sim $(CONFIG) top15 --corner typical --samples 0

clean:
	rm -rf build
