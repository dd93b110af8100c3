# ==================================================================================================
# flow/flow.mk
# Controller through the kit's stock OpenROAD flow
# ==================================================================================================
FLOW_WORK    := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/pavsc_ctrl/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/pavsc_ctrl/base
FLOW_LOGS    := $(FLOW_WORK)/logs/ihp-sg13g2/pavsc_ctrl/base
FLOW_CORES   := 2
FLOW_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
FLOW_KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
# time-outs in seconds, whole flow, one corner's timing, one DRC deck
FLOW_TIMEOUT := 1200
STA_TIMEOUT  := 300
DRC_TIMEOUT  := 1200
FLOW_MAKE = $(MAKE) --no-print-directory -C $(FLOW_HOME) \
  DESIGN_CONFIG=$(CURDIR)/flow/config.mk FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(FLOW_WORK) \
  NUM_CORES=$(FLOW_CORES) OPENROAD_EXE=$$(command -v openroad) YOSYS_EXE=$$(command -v yosys)
# Run the kit's deck without density, because a block's density is judged on the chip after fill.
FLOW_DRC_ARGS = -rd input=$(FLOW_RESULTS)/6_final.gds -rd topcell=pavsc_ctrl -rd threads=1 \
  -rd run_mode=deep -rd density=false

.PHONY: flow flow-sta flow-drc flow-figures

# ---- Stock flow ----------------------------------------------------------------------------------
# Start from an empty folder, because the flow's own make would reuse the stages of an older run.
flow:
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" \
	  || { echo "flow: FLOW_HOME does not hold the flow's Makefile" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	timeout $(FLOW_TIMEOUT) $(FLOW_MAKE) finish

# ---- Timing, one corner at a time ----------------------------------------------------------------
flow-sta:
	@for c in slow_1p08V_125C fast_1p32V_m40C; do corner=$${c%%_*}; \
	  STA_CORNER=$$corner STA_LIB=$(FLOW_KIT_LIB)/sg13g2_stdcell_$$c.lib \
	  STA_NETLIST=$(FLOW_RESULTS)/6_final.v STA_SPEF=$(FLOW_RESULTS)/6_final.spef \
	  STA_SDC=$(CURDIR)/flow/constraint.sdc \
	  timeout $(STA_TIMEOUT) sta -no_init -exit $(CURDIR)/flow/sta.tcl \
	    >$(FLOW_WORK)/sta_$$corner.rpt 2>&1 \
	  || { echo "flow-sta: OpenSTA failed at $$corner (build/flow/sta_$$corner.rpt)" >&2; \
	       exit 1; }; \
	done

# ---- Kit DRC, main and extra rules ---------------------------------------------------------------
flow-drc:
	@rm -rf $(FLOW_WORK)/drc && mkdir -p $(FLOW_WORK)/drc
	@timeout $(DRC_TIMEOUT) klayout -b -r $(FLOW_KIT_DRC)/ihp-sg13g2.drc $(FLOW_DRC_ARGS) \
	  -rd tables=main -rd report=$(FLOW_WORK)/drc/main.lyrdb -rd log=$(FLOW_WORK)/drc/main.log \
	  >$(FLOW_WORK)/drc/main.out 2>&1 \
	  || { echo "flow-drc: the kit's main deck failed (build/flow/drc/main.out)" >&2; exit 1; }
	@timeout $(DRC_TIMEOUT) klayout -b -r $(FLOW_KIT_DRC)/rule_decks/sg13g2_maximal.drc \
	  $(FLOW_DRC_ARGS) \
	  -rd report=$(FLOW_WORK)/drc/extra.lyrdb -rd log=$(FLOW_WORK)/drc/extra.log \
	  >$(FLOW_WORK)/drc/extra.out 2>&1 \
	  || { echo "flow-drc: the kit's extra rules failed (build/flow/drc/extra.out)" >&2; \
	       exit 1; }

# ---- Figures of the bench 'flow' -----------------------------------------------------------------
flow-figures:
	@mkdir -p build
	@$(MAKE) --no-print-directory flow >build/flow.log 2>&1 \
	  || { echo "flow-figures: the stock flow failed (build/flow.log)" >&2; \
	       tail -n 20 build/flow.log >&2; exit 1; }
	@$(MAKE) --no-print-directory flow-sta
	@$(MAKE) --no-print-directory flow-drc
	@python3 -m pavsc.flowreport $(FLOW_WORK)/sta_slow.rpt $(FLOW_WORK)/sta_fast.rpt \
	  $(FLOW_LOGS)/5_2_route.json $(FLOW_REPORTS)/5_route_drc.rpt \
	  $(FLOW_WORK)/drc/main.lyrdb $(FLOW_WORK)/drc/extra.lyrdb
