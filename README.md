# pavsc

pavsc is a duty-cycled switched-capacitor programmable voltage reference for IHP SG13G2. It holds
one of 16 levels, V_REF = 0.6 V + 0.12 V x code (0.6 to 2.4 V), on a 50 pF on-chip capacitor C_L,
from a 3.0-3.6 V supply over -40 to 105 C, at under 5 uA average. A Brokaw bandgap is sampled by a
buffer onto a binary capacitor array C_S; a PMOS-input folded-cascode OTA moves that charge onto
C_A, so V_REF = (C_S/C_A) x V_BG; a hold switch refreshes C_L every 50 us. Each enable first trims
the OTA's offset by a binary search, run by a SystemVerilog controller.

```
 [pavsc_bandgap]--VBG-->[pavsc_buffer]--VB--s1_k--+ BP_k          s6 (all but calibration)
  Brokaw 1:24 npn13G2,   PMOS-in 5T,              = C_S_k        +--C_A--o/o--+
  hv cascodes, start-up  unity gain               | (k=0..4)     |            |       s3 (TG)
                                   [pavsc_rampsink]<-s4_k        X -----------+-[pavsc_ota]-OUT-o/o--> VREF -- C_L 50 pF
                                   current-limited discharge     | s2 to VSS    IN+ = VSS       |
                                                                 |              5-bit trim DAC  +- s5 to VSS
                                                      [pavsc_ibias]-> OTA, ramp sink    +->[pavsc_lvldn]-> cmp (auto-zeroed, az)
 [pavsc_ctrl] SystemVerilog, VDDL, 1 MHz --> [pavsc_lvlup] x 25 (1.2 V -> VDD) --> enables, s*, ramp, trim, az
```

## Results

The clean-clone sign-off of commit cc7433a: `bash .ci/run` (the README's test command, `make test`),
2026-12-23, 24.7 minutes on 8 cores. Both configurations end **SIGNOFF PASS**: signoff/pavsc_core.toml
(the five drawn cells of the core alone: DRC, LVS, extraction, three rows, two planted faults) and
signoff/pavsc.toml (every locked row of the specification and the design review's own rows, two
planted faults). `signoff run signoff/pavsc.toml --release` on the same clone also ended SIGNOFF PASS
pavsc, with nothing open. signoff/pending is empty. Whole-circuit rows run the five drawn cells from
their extracted layouts, the bandgap, buffer and level shifters as schematics and the controller as
RTL; the last column says what each bench simulates (doc/datasheet.md, section 4, has every row and
the curves). The two stretch rows are goals beyond the limits and are missed; they do not fail the
sign-off. The table below is the spec/table.md of the release run, which emptied the CI run's
folder when it started; its worst figure in each row equals the one the CI run printed. A last
clean-clone `bash .ci/run` at commit 670ad6a (documents, Makefile targets and test-input names
changed since cc7433a) ended SIGNOFF PASS for both configurations in 23.3 minutes, with the same table.

<!-- rows of signoff/pavsc.toml: written by pavsc.sheet from the sign-off run's spec/table.md -->
| Row | Name | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated |
|---|---|---|---|---|---|---|---|---|---|
| V_REF at code 15, settled, within 1% of 2.400 V (whole circuit, transistors) | main_typical | at least 2.376, at most 2.424 | 2.4114 | V | typical | 2.4114 | 2.4114 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| V_REF at code 15, settled, within half a 120 mV step of 2.400 V at every corner | main_corners | at least 2.34, at most 2.46 | 2.4128 | V | slow_cold | 2.3985 | 2.4128 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| \|V_REF - 2.0*V_BG\| at code 15, after offset calibration | prog_err_code15 | at most 12 | 4.6247 | mV | slow_cold | 0.66229 | 4.6247 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| \|V_REF - 0.5*V_BG\| at code 0, after offset calibration | prog_err_code0 | at most 12 | 1.4584 | mV | fast_hot | 0.24367 | 1.4584 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| the same at code 15, every sample of a fixed-seed mismatch run | prog_err_code15_mismatch | at most 12 | 6.6134 | mV | typical sample 7 | 0.82837 | 6.6134 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| the same at code 0, every sample of a fixed-seed mismatch run | prog_err_code0_mismatch | at most 12 | 1.7448 | mV | typical sample 7 | 0.38563 | 1.7448 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| from enable to V_REF within 12 mV of its final value, code 15 | settle_code15 | at most 150 | 140.2 | us | slow_cold | 106 | 140.2 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| from enable to V_REF within 12 mV of its final value, code 0 | settle_code0 | at most 150 | 133.2 | us | slow_cold | 98.904 | 133.2 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| output noise at code 15, rms, estimated from .noise plus kT/C | noise | at most 400 | 388.8 | uV | fast_hot | 280.5 | 388.8 | met on the schematic | OTA, bias, ramp sink and array extracted; bandgap and buffer schematic (.noise plus kT/C) |
| output noise at code 15, stretch | noise_stretch | at most 250 | 388.8 | uV | fast_hot | 280.5 | 388.8 | missed on the schematic (stretch) | OTA, bias, ramp sink and array extracted; bandgap and buffer schematic (.noise plus kT/C) |
| V_REF droop over one 50 us refresh period at code 15 | droop | at most 500 | 3 | uV | fast_hot | 3 | 3 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| V_REF at code 15, box method over -40 to 105 C, at each process corner | tc | at most 60 | 46.96 | ppm/C | slow_cold | 9.506 | 46.96 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| V_REF drift at code 15, stretch | tc_stretch | at most 30 | 46.96 | ppm/C | slow_cold | 9.506 | 46.96 | missed on the schematic (stretch) | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| average current from the analog supply over a steady refresh period, logic excluded | idd | at most 5 | 4.8268 | uA | typical | 4.8268 | 4.8268 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| phase margin of the bandgap's amplifier loop | bandgap_stability | at least 60 | 83.352 | deg | fast_hot | 83.352 | 86.489 | met on the schematic | bandgap schematic |
| phase margin of the unity-gain buffer driving C_S (worst of codes 0 and 15) | buffer_stability | at least 60 | 86.14 | deg | fast_hot | 86.14 | 87.751 | met on the schematic | bandgap and buffer schematic |
| phase margin of the OTA in amplify and refresh (worst of codes 0 and 15, with and without C_L) | ota_stability | at least 60 | 77.66 | deg | fast_hot | 77.66 | 79.592 | met | OTA, bias and ramp sink, extracted |
| from the bandgap's enable, from fully discharged nodes, to V_BG within 0.5 mV of its final value | bandgap_startup | at most 20 | 7.9106 | us | slow_cold | 4.0794 | 7.9106 | met on the schematic | bandgap and buffer schematic |
| from the OTA bias's enable to its current within 1% of final | bias_startup | at most 5 | 0.85825 | us | slow_cold | 0.72217 | 0.85825 | met | OTA, bias and ramp sink, extracted |
| \|settled V_REF at code 15, model - transistors\|, parameters from block benches at the same corner | model_agreement | at most 2 | 1.9276 | mV | slow_cold | 0.3715 | 1.9276 | met on the schematic | the model, from block benches, against one whole-circuit run |
| failed checks of the controller's self-checking bench around the model | ctrl_bench | at most 0 | 0 | count | typical | 0 | 0 | met | controller RTL around the model (Icarus) |
| outputs unknown after reset in Icarus | ctrl_reset | at most 0 | 0 | count | typical | 0 | 0 | met | controller RTL (Icarus) |
| worst setup slack over the slow and fast corners, 5% derate | flow_setup | at least 0 | 498.74 | ns | typical | 498.74 | 498.74 | met | the controller routed by the stock flow (OpenSTA, router, kit DRC) |
| worst hold slack over the slow and fast corners, 5% derate | flow_hold | at least 0 | 0.1055 | ns | typical | 0.1055 | 0.1055 | met | the controller routed by the stock flow (OpenSTA, router, kit DRC) |
| violations left by the router and the kit's DRC on the routed controller | flow_route | at most 0 | 0 | count | typical | 0 | 0 | met | the controller routed by the stock flow (OpenSTA, router, kit DRC) |
| V_REF when the start-up period ends against its settled value, code 15 (G1, H1) | startup_err_code15 | at most 2 | 0.6251 | mV | fast_hot | 0.0142 | 0.6251 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| V_REF when the start-up period ends against its settled value, code 0 (G1, H1) | startup_err_code0 | at most 2 | 0.33912 | mV | slow_cold | 0.14547 | 0.33912 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| highest selected bottom plate when its s4 closes, code 15 (G2) | bp_at_s4_code15 | at most 10 | 9.5704 | mV | slow_cold | 0.077646 | 9.5704 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| highest selected bottom plate when its s4 closes, code 0 (G2) | bp_at_s4_code0 | at most 10 | 3.4279 | mV | slow_cold | 0.011098 | 3.4279 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| lowest V(X) while s2 is open, code 15 (F1, G2) | x_min_code15 | at least -0.1 | -0.097833 | V | fast_hot | -0.097833 | -0.069382 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| lowest V(X) while s2 is open, code 0 (F1, G2) | x_min_code0 | at least -0.1 | -0.022943 | V | slow_cold | -0.022943 | -0.017169 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| \|V(X)\| over the last clock of amplify after calibration, code 15 (G4, H2) | residual_code15 | at most 0.5 | 0.35341 | mV | slow_cold | 0.17591 | 0.35341 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| \|V(X)\| over the last clock of amplify after calibration, code 0 (G4, H2) | residual_code0 | at most 0.5 | 0.31784 | mV | typical | 0.13526 | 0.31784 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| the same, code 15, every sample of the fixed-seed mismatch run | residual_code15_mismatch | at most 0.5 | 0.29719 | mV | typical sample 6 | 0.0037503 | 0.29719 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| the same, code 0, every sample of the fixed-seed mismatch run | residual_code0_mismatch | at most 0.5 | 0.33484 | mV | typical sample 6 | 0.031679 | 0.33484 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| the last two refresh reads of V_REF agree: the code-15 figures are taken settled (G6) | vref_step_code15 | at most 1 | 0.25656 | mV | fast_hot | 0.01582 | 0.25656 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| the last two refresh reads of V_REF agree: the code-0 figures are taken settled (G6) | vref_step_code0 | at most 1 | 0.1438 | mV | slow_cold | 0.061143 | 0.1438 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| the OTA's input offset before calibration (trim at mid-code) lies inside the trim's range (G7) | ota_offset_in_range | at most 7.5 | 0.20903 | mV | typical | 0.14916 | 0.20903 | met | OTA, bias and ramp sink, extracted |
| the same, every sample of a fixed-seed mismatch run | ota_offset_in_range_mismatch | at most 7.5 | 2.9143 | mV | typical sample 8 | 0.35921 | 2.9143 | met | OTA, bias and ramp sink, extracted |
| largest collector-emitter voltage of the bandgap's HBTs, VDD at the corner (G8) | vce_max | at most 1.5 | 1.0389 | V | slow_cold | 0.90427 | 1.0389 | met on the schematic | bandgap and buffer schematic |
| bandgap wake-up to 0.5 mV, every sample of a fixed-seed mismatch run (G9) | bandgap_startup_mismatch | at most 20 | 7.0429 | us | typical sample 3 | 5.8093 | 7.0429 | met on the schematic | bandgap and buffer schematic |
| V_REF at the start of the droop run is the 2.4 V held (the droop is not read from an empty C_L) | droop_start | at least 2.39, at most 2.41 | 2.4001 | V | fast_hot | 2.4001 | 2.4001 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| code 0 to 15 in sleep: from the step to V_REF within 12 mV of its new settled value (R2) | code_step_up | at most 150 | 93.307 | us | slow_cold | 58.907 | 93.307 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| code 15 to 0 in sleep: from the step to V_REF within 12 mV of its new settled value (R2) | code_step_down | at most 150 | 85.707 | us | slow_cold | 51.707 | 85.707 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer and level shifters schematic; controller RTL |
| a trim decision 0.25 mV above the OTA's null reads high, 6 us after the auto-zero (G4) | cal_decision_pos | at least 0.9 | 1 | VDDL | typical | 1 | 1 | met on the schematic | OTA, bias and ramp sink extracted; comparator shifter schematic |
| a trim decision 0.25 mV below the OTA's null reads low, 6 us after the auto-zero (G4) | cal_decision_neg | at most 0.1 | 2.4094e-07 | VDDL | fast_hot | 2.1735e-11 | 2.4094e-07 | met on the schematic | OTA, bias and ramp sink extracted; comparator shifter schematic |
<!-- end of rows of signoff/pavsc.toml -->

## Use

The project needs these tools on PATH: `signoff` (the sign-off command; only its last line
`SIGNOFF PASS` is signed off, `SIGNOFF OPEN` means every failure is on `signoff/pending`), ngspice
45 with d_cosim, xschem, Magic, Icarus Verilog, Python 3 with numpy, scipy and pytest, OpenROAD,
Yosys, OpenSTA (`sta`), KLayout, OpenROAD-flow-scripts at `$FLOW_HOME`, and the IHP SG13G2 kit under
`$PDK_ROOT`. `bash .ci/run` installs what it can and checks the rest.

Run the whole circuit at typical, code 15, and print V_REF (the main job):

    make vref

Run the tests (the measurement tests, then the whole sign-off of the drawn core and of the IP;
this is what CI runs):

    make test

Other targets, each described at the top of the Makefile: `make layout` and `make layout-png`
(the drawn cells and their pictures, KLayout's Python module at `$PYTHON_EXE`), `make model-run`
(the model around the controller), `make ctrl-bench`, `make flow`, `make crossings` (the crossed
corners, outside CI; doc/notes/crossings.md), `make sheet` and `make plots` (the datasheet's row
tables and curves from the last `make test`; matplotlib).

## Layout of the project

| folder | what |
|---|---|
| xschem/ | leaf cells, each drawn as a circuit: bandgap, buffer, OTA with trim DAC, bias, ramp sink, capacitor array, switches, level shifters |
| spice/ | levels above: pavsc_pga (core), pavsc_top (macro), the controller's ngspice bridge |
| crossings/ | pavsc_crossings.toml: the crossed corners, run by `make crossings`, never by CI |
| layout/ | pavsc_core.tcl, the drawn leaf cells (OTA with its trim DAC, capacitor array, switches, ramp sink, bias) in Magic; png.py, their pictures |
| rtl/ | pavsc_ctrl.sv, the controller |
| model/ | pavsc_model.sv, the real-number model of the analog part; pavsc_model_tb.sv, its run around the controller |
| flow/ | the controller through the kit's stock OpenROAD flow: config.mk, constraint.sdc, tracks, the slack check sta.tcl; `make flow`, `make flow-figures` (the bench `flow`) |
| bench/ | ngspice benches, one a figure group of the specification |
| pavsc/ | measurement code (Python), with tests in tests/ |
| signoff/ | the sign-off configuration, the locked rows' copy, the pending list, and pavsc_core.toml (the drawn cells alone) |
| doc/ | the datasheet (doc/datasheet.md), the design review and notes on design failures (doc/notes/) |
