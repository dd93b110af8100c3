# The controller through the kit's stock OpenROAD flow

The specification ("The check") asks that the logic go through the kit's stock OpenROAD flow by one
short script, routed with no violation and with no negative slack at slow and fast corners with a
5% derate. Three locked rows hold it: flow_setup, flow_hold and flow_route, all figures of the
command bench `flow` in signoff/pavsc.toml.

## What the flow does

`make flow` (flow/flow.mk) runs the stock OpenROAD-flow-scripts at `$FLOW_HOME`, platform
ihp-sg13g2, on rtl/pavsc_ctrl.sv with flow/config.mk and flow/constraint.sdc, from synthesis
(Yosys, its slang front end) to the final GDS (target `finish`), on two cores. Every output lies
in build/flow/ (WORK_HOME); a fresh run empties it first. Nothing of the flow or the kit is copied
into the project, and the run writes nothing in `$FLOW_HOME`.

`make flow-figures` is the bench. It runs `make flow` (its output in build/flow.log), then:

1. OpenSTA (flow/sta.tcl), once a corner with only that corner's Liberty loaded: the final netlist
   6_final.v, flow/constraint.sdc with its derate, the clock propagated through the built tree, and
   the SPEF that the flow's OpenRCX extraction wrote (6_final.spef). Every driver must have
   parasitics. Reports: build/flow/sta_slow.rpt, sta_fast.rpt.
2. The kit's KLayout DRC deck on 6_final.gds, on one thread: the main rules
   (libs.tech/klayout/tech/drc/ihp-sg13g2.drc, tables "main") and the extra rules
   (rule_decks/sg13g2_maximal.drc), without density, which is judged on a chip after fill. Reports:
   build/flow/drc/main.lyrdb, extra.lyrdb.
3. `python3 -m pavsc.flowreport` reads those four reports and the detailed router's own (its
   metrics, 5_2_route.json, held to its list of violations, 5_route_drc.rpt), and prints
   `setup_slack_ns` and `hold_slack_ns` (the worst of both corners) and `route_violations`
   (router plus both DRC decks).

A missing report, a tool that ends with an error, a time-out (20 min for the flow, 5 min for each
corner's timing, 20 min for each deck) or a line that does not parse ends the bench with a non-zero
status before any figure is printed. tests/test_flow_report.py checks the reading on small reports
in tests/cases/flow/ (good ones, both orders of the corners, cut and garbled ones).

## Settings and why

| setting | value | why |
|---|---|---|
| CORNERS | slow fast | the flow repairs only one corner unless both are named |
| SLOW_LIB_FILES, FAST_LIB_FILES | the kit's sg13g2_stdcell at slow_1p08V_125C and fast_1p32V_m40C | VDDL spans 1.08 to 1.32 V; the slack check reads the same files |
| LIB_FILES | typ_1p20V_25C | synthesis maps with the typical view |
| derate | set_timing_derate -late 1.05, -early 0.95, cell and net delays | in the SDC, so that the flow and the check see it alike, in setup and in hold |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/make_tracks.tcl: 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl: layer adjustment 0.3 on Metal2 to Metal5 | leaves the detailed router room |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells, which can break Metal1 spacing (M1.b) |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repaired with some margin at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.60 | a small die, 158.5 um square, core 14,864 um2 inside the supply ring's margin |
| NUM_CORES | 2 | half of a small machine; the DRC runs on one thread |

The SDC (flow/constraint.sdc) says why in comments. In short: a 1000 ns clock on clk. rst_n, en,
code and cmp have no timing relation to clk: en and cmp pass two-flop synchronisers, code a two-flop
stage and is taken only in sleep once settled, and rst_n's release is safe at any instant, because
at the first edge after it every flop loads its reset value again except the synchronisers' first
stages. Their paths are false paths (a zero input delay ties them to clk, and a sg13g2_buf_1 drives
each so that the flow still sizes the nets). Each output drives one level shifter (10 fF load); half
the period is left to the shifter and its switch (output delay 500 ns), and the shifters are not
clocked (minimum output delay 0).

## Figures of the run

Command: `signoff sim signoff/pavsc.toml flow --corner typical` (which runs `make -s flow-figures`),
2026-12-23, on the branch flow. Wall time 3 min 37.5 s; CPU time 240.3 s (219.4 s user,
20.9 s system), from `/usr/bin/time -v`. Run apart, `make flow` took 2 min 38 s (95 s of it
detailed routing) and `make flow-drc` 75 s. The same command in a clean clone of commit 2f32a8f gave the same three
figures in 3 min 30.6 s wall, 229.8 s CPU (212.0 s user, 17.9 s system).

| row | figure | limit | value | where |
|---|---|---|---|---|
| flow_setup | flow.setup_slack_ns | at least 0 | 498.687 ns | slow corner (fast 499.380) |
| flow_hold | flow.hold_slack_ns | at least 0 | 0.1098 ns | fast corner (slow 0.2651) |
| flow_route | flow.route_violations | at most 0 | 0 | router 0 (179, 60, 64, 0 over its four passes), main rules 0, extra rules 0 |

The setup slack is the period less the outputs' 500 ns budget and about 1.3 ns of clock tree,
flop and port buffer. The worst hold path is code_m[3] to code_s[3], the second stage of the code's
two-flop stage. The flow's own final report gave 498.687 and 0.1107 ns with both corners loaded at
once; the check above, one corner at a time, gives 0.1098 ns.

The routed block: 387 cells (56 flops, 9 clock buffers, 47 buffers from the flow's repair and port
buffering; no hold buffer was needed), 38% of the core, and 2,598 fill cells.

What the netlist shows of the RTL (behaviour unchanged):
- In that run Yosys recoded the state register one-hot (7 flops for the 3-bit enum). The RTL's
  default branch, which sends unused codes to IDLE, had no counterpart in the one-hot machine, so
  rst_n was the only way out of an illegal state. Fix: the state register carries
  `fsm_encoding = "none"` and stays three binary flops, whose unused codes the decode's default
  branch takes back to IDLE (failure 5 below for what that changed in the check).
- The outputs whose reset value is 1 (s4[4:0], s2, s5, s6) come from a reset flop that stores the
  inverse, then one inverter, then the flow's port buffer: each pin still changes once at a rising
  clock edge, through single-input gates only, without glitches.

## Failures met, their causes and fixes

1. flow/sta.tcl first called `sta::find_unannotated_nets` to count nets without parasitics. This
   OpenSTA (3.1.0) has no such command, and the run ended with an error before its closing block.
   Fix: the script prints report_parasitic_annotation, whose two counts the reader requires to be
   zero, and takes the slacks from `sta::worst_slack -max` and `-min`.
2. check_setup warned that the seven asynchronous inputs had no input delay. Fix: a zero input
   delay on clk before their false path; the only unconstrained endpoints left are the six first
   stages of the synchronisers, as meant.
3. The kit's DRC runner (run_drc.py) exits with status 1 both when markers are found and when a deck
   fails, and merges the decks' reports into one, skipping a report it cannot read. A deck run on a
   subset of its tables stopped with a Ruby error yet left a report holding a marker. So a crash
   could not be told from markers. Fix: the bench calls KLayout on the two decks itself, with the
   runner's switches, checks each exit status, then reads each report.
4. The detailed router leaves an empty 5_route_drc.rpt when it ends clean, which could not be told
   from one cut off by a crash. Fix: the count is the router's metric
   detailedroute__route__drc_errors, and the report must list exactly as many violations.
5. With the state kept binary, the clock tree builder put four dummy loads (clkload0-3, inverters
   whose outputs are left open) on the leaf nets, and the check refused the run: "drivers without
   extracted parasitics", four. An output that drives no net has no wire to extract. Fix:
   flow/sta.tcl lists every output pin that drives no net, and the reader accepts an unannotated
   driver only if it is one of those, by name; any other, or a partly annotated one, still fails
   (tests/cases/flow/sta_open_loads.rpt and sta_open_and_loaded.rpt). Run after the fix (`signoff
   sim signoff/pavsc.toml flow --corner typical`): setup 498.74 ns, hold 0.1055 ns, 0 violations,
   state_q three flops, 2 min 55 s.
