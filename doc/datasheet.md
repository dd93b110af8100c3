# pavsc datasheet

pavsc is a programmable voltage reference for IHP SG13G2: it holds one of 16 levels, V_REF = (5 +
code)/10 x V_BG = 0.6 V + 0.12 V x code nominal, on a 50 pF on-chip C_L, refreshed every 50 us from
a duty-cycled bandgap, buffer and switched-capacitor gain stage, from a 3.0-3.6 V supply over -40 to
105 C, at 4.8 uA average at typical and 6.4 uA at 105 C and 3.6 V (section 4.3). Every figure here
names where it comes from: ngspice 45 on transistors, with the controller's RTL in Icarus through
d_cosim (whole circuit), the five drawn cells of the core from their extracted layouts
(capacitance only) and the other blocks as schematics; the real-number model; or the controller's
RTL and its routed netlist. The tables of section 4, the plots and the figures of sections 5 to 10
are those of the clean-clone sign-off of commit 70bdc77 (`bash .ci/run` with an empty HOME, which
runs `make test`: 49.8 minutes on 8 cores and 364.7 core-minutes of CPU, user and system, SIGNOFF
PASS pavsc_core, pavsc_crossing and pavsc), unless a figure names another run.

## 1. Description

Each enable first trims the OTA's input offset by a binary search, then samples V_BG onto the
selected C_S bits, moves that charge onto C_A through the OTA, and holds the OTA's output on C_L
through the hold switch s3. A steady period of 50 clocks (1 MHz) wakes the bandgap for 18 clocks
and refreshes C_L for 2, which moves C_L about a fifth of the way to OUT (section 6.5). The block
diagram is shown below.

```
 [pavsc_bandgap]--VBG-->[pavsc_buffer]--VB--s1_k--+ BP_k          s6 (all but calibration)
  Brokaw 1:24 npn13G2,   PMOS-in 5T,              = C_S_k        +--C_A--o/o--+
  hv cascodes, start-up  unity gain               | (k=0..4)     |            |       s3 (TG)
                                   [pavsc_rampsink]<-s4_k        X -----------+-[pavsc_ota]-OUT-o/o--> VREF -- C_L 50 pF
                                   current-limited discharge     | s2 to VSS    IN+ = VSS       |
                                                                 |              5-bit trim DAC  +- s5 to VSS
                                                      [pavsc_ibias]-> OTA, [pavsc_rampref]-> ramp sink    +->[pavsc_lvldn]-> cmp (auto-zeroed, az)
 [pavsc_ctrl] SystemVerilog, VDDL, 1 MHz --> [pavsc_lvlup] x 25 (1.2 V -> VDD) --> enables, s*, ramp, trim, az
```

The blocks are one leaf cell each (xschem/), with the levels above them in spice/, as listed
below.

| block | cell | what sets it |
|---|---|---|
| bandgap | pavsc_bandgap | Brokaw cell, npn13G2 1:24, thick-oxide cascodes, a start-up that the core's own current releases |
| buffer | pavsc_buffer | PMOS-input five-transistor amplifier at unity gain, drives C_S through s1 |
| capacitor array | pavsc_caparray (drawn) | 30 units of 0.40 pF: C_S0 5, C_S1..C_S4 1, 2, 4, 8, C_A 10 (G = C_S/C_A) |
| OTA | pavsc_ota (drawn) | PMOS-input folded cascode, a 5-bit trim DAC and a calibration cell, BOOST for start-up |
| bias | pavsc_ibias (drawn) | beta-multiplier on rppd, start-up kick |
| ramp reference | pavsc_rampref | a weak-inversion V_GS across rhigh plus a PTAT share of the bias: the ramp sink's input, flat over temperature |
| ramp sink | pavsc_rampsink (drawn) | current-limited discharge of the bottom plates (56 nA a unit at typical, SLOW at start-up) |
| switches | pavsc_switches (drawn) | s1, s4, s2, s5, s6 and the hold gate s3 |
| level shifters | pavsc_lvlup, pavsc_lvldn | 1.2 V controller to VDD, and OUT back to 1.2 V with an auto-zero |
| controller | rtl/pavsc_ctrl.sv | phases, the trim search, code changes; synthesisable, routed by the stock flow |

## 2. Pins

The macro, pavsc_top, has the pins listed below, with their levels.

| pin | level | function |
|---|---|---|
| VDD | 3.0-3.6 V | analog supply |
| VDDL | 1.08-1.32 V | logic supply of the controller and of the shifters' low side |
| VSS | 0 V | ground and substrate |
| VREF | 0.6-2.4 V | the held reference, on C_L (50 pF) |
| EN_BG | VDDL | bandgap and buffer on |
| EN_OTA | VDDL | OTA and its bias on |
| BOOST | VDDL | OTA mirrors at 4x current (start-up period) |
| RAMP, SLOW | VDDL | ramp sink on, and at a quarter of its unit current |
| S1_0..S1_4 | VDDL | s1_k closed, VB onto bottom plate k |
| S4_0..S4_4 | VDDL | s4_k closed, bottom plate k to VSS |
| S2, S5 | VDDL | s2 closed (X to VSS), s5 closed (OUT to VSS) |
| S6 | VDDL | s6 closed, C_A's plate OUTA to OUT, open only in calibration |
| S3 | VDDL | s3 closed, OUT to VREF (hold switch) |
| T0..T4 | VDDL | the OTA's trim code, T0 the LSB |
| AZ | VDDL | auto-zero of the comparator shifter |
| CMP | VDDL | output, OUT above the comparator's trip point, read back in calibration |

Every control is active high and has its own pavsc_lvlup, which gives both polarities at VDD
level to the core, pavsc_pga (spice/pavsc_pga.spice). The core's ports are VDD, VSS, VB, OUT and
VREF, then each control at VDD level with its complement (a name ending in B) where its switches
need one.

The controller, pavsc_ctrl (rtl/pavsc_ctrl.sv), has the pins listed below. Every output is a
flip-flop whose next value is decoded from the next state and counter, so an output changes only on
a rising clock edge and without glitches. A switch signal of 1 means closed.

| pin | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 1 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low |
| en | in | 1 | enable, asynchronous, through a two-flop synchroniser |
| code | in | 4 | output code, through a two-flop stage, latched at enable and in sleep |
| cmp | in | 1 | OUT above the comparator's trip point, through a two-flop synchroniser |
| az | out | 1 | auto-zero of the comparator, which holds OUT at its trip point |
| en_bg, en_ota | out | 1 each | bandgap and buffer on, OTA on |
| boost, ramp, slow | out | 1 each | OTA at BOOST bias, ramp sink on, ramp sink at its slow rate |
| s1, s4 | out | 5 each | bottom plate k to VB, and to the ramp sink and VSS (bit k is plate k) |
| s2, s5, s6, s3 | out | 1 each | X to VSS, OUT to VSS, C_A's plate to OUT, and the hold switch OUT to VREF |
| trim | out | 5 | the OTA's trim code, t4 the MSB |
| ready | out | 1 | high in steady periods only |

en must rise only after VDD and VDDL are within their ranges, and must fall and rise again after
either supply has left its range, because the calibration trims the OTA at the supply then present
and the bandgap's start-up acts only on a rising enable. An enable during the supply ramp was seen
to leave V_REF far from its level for hundreds of microseconds, with a wrong trim.

Plate 0 is C_S0, which is always selected, and plates 1 to 4 follow the latched code[k-1]. Reset
opens every switch but s4, s2, s5 and s6, which close, and clears every enable, the trim and ready.

## 3. Sequence and timing (1 MHz clock)

The controller runs the phases below from enable. Clock numbers count from each phase's first
clock.

| phase | clocks | what happens |
|---|---|---|
| calibration | 47 | bandgap, bias and OTA on at normal bias, the OTA open loop on grounded inputs (s2 closed, s5 and s6 open, its calibration cell on). Clocks 0-1 auto-zero with trim 0, then 5 steps of 9 clocks, MSB first. Each step sets its trial bit with az high for one clock, then releases OUT for 8. At the end of the 8th clock cmp, as it was 6 us after the release, clears the bit when low. |
| sample | 16 | s4 of the selected plates opens at 0 and their s1 closes at 1. s2, s5 and s6 reset C_A with the OTA off to clock 12. s6 opens at 12, the OTA starts at 13 and s5 opens at 14. |
| start-up | 93 | 0 X freezes (s2 opens). 1 s6 and s3 close, s1 opens, the bandgap goes off and BOOST on. 2-63 the ramp at SLOW. 64 s4 closes. BOOST off after 75, s3 held at normal bias to 91, open at 92. The next clock is clock 41 of a steady period. |
| steady period | 50, repeated | 0 wake (bandgap, buffer), 1 s1 closes, 14 s6 opens, 15 OTA on, 16 s5 opens, 17 X freezes (s2 opens), 18 s6 closes, s1 opens, bandgap and buffer off, 19-36 ramp, 37 s4 closes, 38-39 refresh (s3), 40 s3 opens, 41 s5 and s2 close and the OTA goes off, 41-49 sleep |
| code change | | taken in sleep only. The new code is latched, then sample and start-up run again without calibration, with the trim kept and ready low. |
| disable | 2 | s3 opens first if it is closed, then s5 and s2 close and s1, the ramp and SLOW open, then idle |

The comparator is auto-zeroed at each decision, and the calibration cell, on while s6 is open,
moves the search half a step so that it rounds instead of truncating. C_A is reset with the OTA
off, so that its plate is at 0 V when s6 opens. OUT is released two clocks before X freezes in
sample and one clock before it in a steady period, so the OTA has left its low rail. The steady
ramp starts a clock after s6 closes, and the plates reach VSS within about 13 us at slow_cold. The
ramp sink's current comes from the ramp reference, flat over temperature (section 4.4), so the 18
clocks of the steady ramp and the 62 of the start-up ramp leave margin at every corner, and the
steady sample window holds 17 clocks, which the buffer needs at -40 C to slew C_S. The OTA's time constant with C_L is about 4 us at BOOST and 12 us at normal
bias, so BOOST is held until OUT has caught up with C_L, and s3 then stays closed at normal bias
for 16 clocks, the bias at which the trim was found.

## 4. Electrical characteristics

### 4.1 Rows of the specification and of the design review

Each row of signoff/pavsc.toml as the run named at the top printed it: its limit, its worst figure over the corners
typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives and HBT) and fast_hot (ff,
3.6 V, 105 C, bcs), and over 8 fixed-seed mismatch samples at typical where the row says so, and
what its bench simulates. The words "on the schematic" are signoff's for a configuration of kind
models; the last column says which cells were extracted. The rows after route_violations are the
project's own, from the design review (G1-G9, R2), not locked. The two stretch rows are goals
beyond the limit: they are printed as missed and do not fail the sign-off.

<!-- rows of signoff/pavsc.toml: written by pavsc.sheet from the sign-off run's spec/table.md -->
| Row | Name | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated |
|---|---|---|---|---|---|---|---|---|---|
| V_REF at code 15, settled, within 1% of 2.400 V (whole circuit, transistors) | main_typical | at least 2.376, at most 2.424 | 2.4112 | V | typical | 2.4112 | 2.4112 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| V_REF at code 15, settled, within half a 120 mV step of 2.400 V at every corner | main_corners | at least 2.34, at most 2.46 | 2.4153 | V | slow_cold | 2.3987 | 2.4153 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| \|V_REF - 2.0*V_BG\| at code 15, after offset calibration | prog_err_code15 | at most 12 | 2.5497 | mV | fast_hot | 0.61518 | 2.5497 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| \|V_REF - 0.5*V_BG\| at code 0, after offset calibration | prog_err_code0 | at most 12 | 1.2117 | mV | fast_hot | 0.40845 | 1.2117 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same at code 15, every sample of a fixed-seed mismatch run | prog_err_code15_mismatch | at most 12 | 4.973 | mV | typical sample 7 | 0.32376 | 4.973 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same at code 0, every sample of a fixed-seed mismatch run | prog_err_code0_mismatch | at most 12 | 1.5229 | mV | typical sample 1 | 0.011417 | 1.5229 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| from enable to V_REF within 12 mV of its final value, code 15 | settle_code15 | at most 150 | 131.95 | us | slow_cold | 109.75 | 131.95 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| from enable to V_REF within 12 mV of its final value, code 0 | settle_code0 | at most 150 | 122.85 | us | slow_cold | 102.56 | 122.85 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| output noise at code 15, rms, estimated from .noise plus kT/C | noise | at most 400 | 195.5 | uV | fast_hot | 129.7 | 195.5 | met on the schematic | OTA, bias, ramp sink and array extracted; bandgap and buffer schematic (.noise plus kT/C), weighted by the hold measured on the whole circuit |
| output noise at code 15, stretch | noise_stretch | at most 250 | 195.5 | uV | fast_hot | 129.7 | 195.5 | met on the schematic (stretch) | OTA, bias, ramp sink and array extracted; bandgap and buffer schematic (.noise plus kT/C), weighted by the hold measured on the whole circuit |
| V_REF droop over one 50 us refresh period at code 15 | droop | at most 500 | 3 | uV | fast_hot | 3 | 3 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| V_REF at code 15, box method over -40 to 105 C, at each process corner | tc | at most 60 | 39.37 | ppm/C | slow_cold | 8.518 | 39.37 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| V_REF drift at code 15, stretch | tc_stretch | at most 30 | 39.37 | ppm/C | slow_cold | 8.518 | 39.37 | missed on the schematic (stretch) | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| average current from the analog supply over a steady refresh period, logic excluded | idd | at most 5 | 4.7698 | uA | typical | 4.7698 | 4.7698 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| phase margin of the bandgap's amplifier loop | bandgap_stability | at least 60 | 83.739 | deg | fast_hot | 83.739 | 86.751 | met on the schematic | bandgap schematic |
| phase margin of the unity-gain buffer driving C_S (worst of codes 0 and 15) | buffer_stability | at least 60 | 86.208 | deg | fast_hot | 86.208 | 87.767 | met on the schematic | bandgap and buffer schematic |
| phase margin of the OTA in amplify and refresh (worst of codes 0 and 15, with and without C_L) | ota_stability | at least 60 | 77.66 | deg | fast_hot | 77.66 | 79.592 | met | OTA, bias and ramp sink, extracted |
| from the bandgap's enable, from fully discharged nodes, to V_BG within 0.5 mV of its final value | bandgap_startup | at most 20 | 4.8555 | us | slow_cold | 2.7965 | 4.8555 | met on the schematic | bandgap and buffer schematic |
| from the OTA bias's enable to its current within 1% of final | bias_startup | at most 5 | 2.4617 | us | slow_cold | 1.5992 | 2.4617 | met on the schematic | OTA, bias and ramp sink extracted; ramp reference schematic |
| \|settled V_REF at code 15, model - transistors\|, parameters from block benches at the same corner | model_agreement | at most 2 | 1.5137 | mV | slow_cold | 0.3308 | 1.5137 | met on the schematic | the model, from block benches, against one whole-circuit run |
| failed checks of the controller's self-checking bench around the model | ctrl_bench | at most 0 | 0 | count | typical | 0 | 0 | met | controller RTL around the model (Icarus) |
| outputs unknown after reset in Icarus | ctrl_reset | at most 0 | 0 | count | typical | 0 | 0 | met | controller RTL (Icarus) |
| worst setup slack over the slow and fast corners, 5% derate | flow_setup | at least 0 | 498.74 | ns | typical | 498.74 | 498.74 | met | the controller routed by the stock flow (OpenSTA, router, kit DRC) |
| worst hold slack over the slow and fast corners, 5% derate | flow_hold | at least 0 | 0.1068 | ns | typical | 0.1068 | 0.1068 | met | the controller routed by the stock flow (OpenSTA, router, kit DRC) |
| violations left by the router and the kit's DRC on the routed controller | flow_route | at most 0 | 0 | count | typical | 0 | 0 | met | the controller routed by the stock flow (OpenSTA, router, kit DRC) |
| code 0 to 15 in sleep: from the step to V_REF within 12 mV of its new settled value | code_step_up | at most 150 | 85 | us | slow_cold | 63 | 85 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| code 15 to 0 in sleep: from the step to V_REF within 12 mV of its new settled value | code_step_down | at most 150 | 75.607 | us | slow_cold | 55.607 | 75.607 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| output noise at code 15, the project's target: 10% under the specification's stretch | noise_target | at most 225 | 195.5 | uV | fast_hot | 129.7 | 195.5 | met on the schematic | OTA, bias, ramp sink and array extracted; bandgap and buffer schematic (.noise plus kT/C), weighted by the hold measured on the whole circuit |
| average current from the analog supply over a steady period, the project's target | idd_target | at most 4 | 4.7698 | uA | typical | 4.7698 | 4.7698 | missed on the schematic (stretch) | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same at every corner, against the specification's 5 uA | idd_every_corner | at most 5 | 6.3996 | uA | fast_hot | 3.6101 | 6.3996 | missed on the schematic (stretch) | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| from enable to V_REF within 12 mV of its final value, code 15, the project's target | settle_code15_target | at most 125 | 131.95 | us | slow_cold | 109.75 | 131.95 | missed on the schematic (stretch) | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same at code 0 | bp_at_s4_code0_target | at most 125 | 122.85 | us | slow_cold | 102.56 | 122.85 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same at code 15, every sample of the fixed-seed mismatch run | settle_code15_target_mismatch | at most 125 | 121.3 | us | typical sample 8 | 115.95 | 121.3 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same at code 0, every sample of the fixed-seed mismatch run | settle_code0_target_mismatch | at most 125 | 114.32 | us | typical sample 8 | 107.65 | 114.32 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| highest selected bottom plate when its s4 closes, code 15, the project's target | bp_at_s4_code15_target | at most 7 | 0.92922 | mV | slow_cold | 0.060399 | 0.92922 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same at code 0 | bp_at_s4_code0_target | at most 7 | 0.18862 | mV | slow_cold | 0.006809 | 0.18862 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| V_REF when the start-up period ends against its settled value, code 15 | startup_err_code15 | at most 2 | 0.92003 | mV | slow_cold | 0.13028 | 0.92003 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| V_REF when the start-up period ends against its settled value, code 0 | startup_err_code0 | at most 2 | 0.53411 | mV | fast_hot | 0.31139 | 0.53411 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| highest selected bottom plate when its s4 closes, code 15 | bp_at_s4_code15 | at most 10 | 0.92922 | mV | slow_cold | 0.060399 | 0.92922 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| highest selected bottom plate when its s4 closes, code 0 | bp_at_s4_code0 | at most 10 | 0.18862 | mV | slow_cold | 0.006809 | 0.18862 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| BP0 from 1.2 V to 10 mV at the ramp sink's unit current: inside the steady ramp's 18 clocks, two to spare | ramp_in_window | at most 16 | 11.433 | us | slow_cold | 6.9727 | 11.433 | met on the schematic | bias and ramp sink extracted; ramp reference schematic |
| the same at SLOW: inside the start-up ramp's 62 clocks, two to spare | slow_ramp_in_window | at most 60 | 46.681 | us | slow_cold | 28.61 | 46.681 | met on the schematic | bias and ramp sink extracted; ramp reference schematic |
| lowest V(X) while s2 is open, code 15 | x_min_code15 | at least -0.1 | -0.082089 | V | typical | -0.082089 | -0.080106 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| lowest V(X) while s2 is open, code 0 | x_min_code0 | at least -0.1 | -0.019412 | V | fast_hot | -0.019412 | -0.016657 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| \|V(X)\| over the last clock of amplify after calibration, code 15 | residual_code15 | at most 0.5 | 0.27904 | mV | typical | 0.17589 | 0.27904 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| \|V(X)\| over the last clock of amplify after calibration, code 0 | residual_code0 | at most 0.5 | 0.31783 | mV | typical | 0.13525 | 0.31783 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same, code 15, every sample of the fixed-seed mismatch run | residual_code15_mismatch | at most 0.5 | 0.237 | mV | typical sample 8 | 0.0026508 | 0.237 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same, code 0, every sample of the fixed-seed mismatch run | residual_code0_mismatch | at most 0.5 | 0.2715 | mV | typical sample 8 | 0.0041517 | 0.2715 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the OTA's input offset before calibration (trim at mid-code) lies inside the trim's range | ota_offset_in_range | at most 7.5 | 0.20903 | mV | typical | 0.14916 | 0.20903 | met | OTA, bias and ramp sink, extracted |
| the same, every sample of a fixed-seed mismatch run | ota_offset_in_range_mismatch | at most 7.5 | 2.9143 | mV | typical sample 8 | 0.35921 | 2.9143 | met | OTA, bias and ramp sink, extracted |
| a trim decision 0.25 mV above the OTA's null reads high, 6 us after the auto-zero | cal_decision_pos | at least 0.9 | 1 | VDDL | typical | 1 | 1 | met on the schematic | OTA, bias and ramp sink extracted; comparator shifter schematic |
| a trim decision 0.25 mV below the OTA's null reads low, 6 us after the auto-zero | cal_decision_neg | at most 0.1 | 2.4094e-07 | VDDL | fast_hot | 2.1735e-11 | 2.4094e-07 | met on the schematic | OTA, bias and ramp sink extracted; comparator shifter schematic |
| the last two refresh reads of V_REF agree: the code-15 figures are taken settled | vref_step_code15 | at most 1 | 0.1693 | mV | fast_hot | 0.0226 | 0.1693 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the last two refresh reads of V_REF agree: the code-0 figures are taken settled | vref_step_code0 | at most 1 | 0.10495 | mV | fast_hot | 0.05604 | 0.10495 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| V_REF at the start of the droop run is the 2.4 V held (the droop is not read from an empty C_L) | droop_start | at least 2.39, at most 2.41 | 2.4001 | V | fast_hot | 2.4001 | 2.4001 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| largest collector-emitter voltage of the bandgap's HBTs, VDD at the corner | vce_max | at most 1.5 | 1.1002 | V | slow_cold | 0.8991 | 1.1002 | met on the schematic | bandgap and buffer schematic |
| bandgap wake-up to 0.5 mV, every sample of a fixed-seed mismatch run | bandgap_startup_mismatch | at most 20 | 3.896 | us | typical sample 8 | 3.6235 | 3.896 | met on the schematic | bandgap and buffer schematic |
| VB within 0.3 mV of its final value by the freeze, 17 us after the wake, every sample | buffer_settled_at_freeze | at most 17 | 8.3049 | us | typical sample 2 | 7.6237 | 8.3049 | met on the schematic | bandgap and buffer schematic |
<!-- end of rows of signoff/pavsc.toml -->

### 4.2 The drawn cells alone

signoff/pavsc_core.toml judges each drawn cell on its own extracted netlist, with one row on each of
the array, the switches and the OTA, in the same run:

<!-- rows of signoff/pavsc_core.toml: written by pavsc.sheet from the sign-off run's spec/table.md -->
| Row | Name | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated |
|---|---|---|---|---|---|---|---|---|---|
| C_S(code 15)/C_A of the drawn array against 2, top-to-bottom-plate coupling only | array_ratio | at most 0.05 | 0.0017897 | % | fast_hot | 0.0014683 | 0.0017897 | met | the drawn array alone, extracted |
| V_REF droop on C_L = 50 pF held by the drawn switches alone over one 50 us sleep, s3 open | switches_droop | at most 500 | 3 | uV | fast_hot | 0 | 3 | met | the drawn switches alone, extracted |
| worst phase margin of the OTA's six loops (amplify, refresh, start-up at BOOST; codes 0 and 15) on the extracted cell | ota_pm | at least 60 | 77.66 | deg | fast_hot | 77.66 | 79.592 | met | OTA, bias and ramp sink, extracted |
<!-- end of rows of signoff/pavsc_core.toml -->

### 4.3 Supply current by phase

The average current of the steady period (row idd at typical; idd_every_corner at the others),
split by phase from top15's last steady period at each corner of the run named at the top (whole
circuit; `python3 -m pavsc.plots phases`, figure of typical's in section 6.4). Each cell gives the
mean current in the phase and its share of the period's average.

| phase | clocks | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| sample (bandgap and buffer on, s1 closed) | 18 | 6.00 uA, 2.16 uA | 4.67 uA, 1.68 uA | 7.84 uA, 2.82 uA |
| amplify (OTA on, ramp, s4) | 20 | 5.68 uA, 2.27 uA | 4.22 uA, 1.69 uA | 7.75 uA, 3.10 uA |
| refresh (s3 closed) | 2 | 5.09 uA, 0.20 uA | 3.60 uA, 0.14 uA | 7.18 uA, 0.29 uA |
| sleep (from s3 opening to the next wake) | 10 | 0.68 uA, 0.14 uA | 0.50 uA, 0.10 uA | 0.96 uA, 0.19 uA |
| the period | 50 | 4.77 uA | 3.61 uA | 6.40 uA |

At fast_hot every phase draws about 1.3 to 1.4 times typical's, because the bias of the OTA, the ramp
sink's PTAT share and the bandgap's core current, which the buffer's tail mirrors, are PTAT. The
specification's 5 uA holds at typical (row idd); the project's idd_every_corner and its 4.0 uA
target at typical are stretch rows, missed (design review I3, I4).

### 4.4 The ramp

The ramp sink discharges the selected bottom plates at a current per unit of C_S, so that every
plate reaches VSS at the same time and the OTA can follow. Its input comes from the ramp reference,
a weak-inversion V_GS across an rhigh resistor (flat over temperature) plus a tenth of the bias's
PTAT current, so the ramp time follows only the process corners. The ramp_time bench of the run
named at the top (bias and ramp sink extracted, ramp reference schematic) gives the time for BP0 to
fall from 1.2 V to 10 mV:

| corner | RAMP (steady, 18 clocks) | SLOW (start-up, 62 clocks) | unit current | ramp reference output |
|---|---|---|---|---|
| typical | 8.74 us | 36.0 us | 55.7 nA | 114.0 nA |
| slow_cold | 11.43 us | 46.7 us | 46.5 nA | 95.5 nA |
| fast_hot | 6.97 us | 28.6 us | 63.6 nA | 129.9 nA |

The cell draws about 0.2 uA from VDD while the OTA is on, about 0.1 uA of the period's average.
Between rhigh's corners the current still moves about 25%, so the clock counts are set by
slow_cold.

### 4.5 Fast MOS against slow passives, cold

signoff/pavsc_crossing.toml runs, in the same sign-off, the crossing where fast MOS meet slow
resistors and capacitors at -40 C and 3.0 V (VDDL 1.08 V): bg_start with the HBTs at wcs and at bcs,
8 samples each, and the whole circuit at code 15 with the HBTs at wcs, nominal and 3 samples. Its
rows copy the limits of the locked rows that judge the same figures. The bandgap's start-up is
released by the core's own current, so that every wake reaches the working core there (design
review M2; note "Bandgap: the start-up let go before the core conducted").

<!-- rows of signoff/pavsc_crossing.toml: written by pavsc.sheet from the sign-off run's spec/table.md -->
| Row | Name | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated |
|---|---|---|---|---|---|---|---|---|---|
| bandgap wake-up to V_BG within 0.5 mV, worse wake, every sample (locked row bandgap_startup) | bandgap_startup | at most 20 | 4.4847 | us | ff_cold_3v0_hbt_bcs sample 8 | 4.1753 | 4.4847 | met on the schematic | bandgap and buffer schematic |
| VB within 0.3 mV of its final value by the freeze, 17 us after the wake, every sample (project row) | buffer_settled_at_freeze | at most 17 | 9.3815 | us | ff_cold_3v0 sample 2 | 8.1128 | 9.3815 | met on the schematic | bandgap and buffer schematic |
| largest collector-emitter voltage of the bandgap's HBTs (project row vce_max) | vce_max | at most 1.5 | 1.1438 | V | ff_cold_3v0 | 1.1273 | 1.1438 | met on the schematic | bandgap and buffer schematic |
| \|V_REF - 2.0*V_BG\| at code 15 after calibration, every sample (locked row prog_err_code15) | prog_err_code15 | at most 12 | 3.3447 | mV | ff_cold_3v0 sample 1 | 0.14116 | 3.3447 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| from enable to V_REF within 12 mV of its final value, code 15, every sample (locked row settle_code15) | settle_code15 | at most 150 | 137.3 | us | ff_cold_3v0 sample 1 | 132.55 | 137.3 | met on the schematic | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
<!-- end of rows of signoff/pavsc_crossing.toml -->

## 5. Behaviour on a code change

A code change in sleep samples with the new code and runs the start-up period again, with ready
low. With C_L charged, the start-up period first pulls V_REF toward the ramp's starting level: s3
closes onto C_L while the plates still hold VB, so OUT, and V_REF with it, go down before the ramp
brings them to the new level. The code-step benches (whole circuit) give, from the code step:

| change | lowest V_REF during the change (typical / slow_cold / fast_hot) | to within 12 mV of the new level (row at most 150 us) |
|---|---|---|
| code 0 to 15 (0.6 V to 2.4 V) | 0.22 / 0.23 / 0.23 V | 72.0 / 85.0 / 63.0 us |
| code 15 to 0 (2.4 V to 0.6 V) | 0.34 / 0.36 / 0.31 V | 63.5 / 75.6 / 55.6 us |

A load on VREF therefore sees V_REF fall to about 0.2-0.36 V for tens of microseconds on a code
change between these two codes, and must wait for ready; a one-code change was not run.

## 6. Curves

Each plot is made by `make plots` from the tables and logs that the run named at the top left (`make test`), and
names its bench in its title.

### 6.1 V_REF against code (the model, three corners)

![model: settled V_REF at each code at each corner, and its difference from 0.6 V + 0.12 V x code](img/model_codes.png)

The model's settled V_REF at every code, with its quantities taken from block benches at each
corner (section 8); above, the level, below, its difference from the nominal 0.6 V + 0.12 V x code.
The difference grows with the code because V_BG is not trimmed (1.2008 to 1.2086 V at the
freeze over the corners) and is multiplied by G = (5 + code)/10. The model agrees with the
transistors at code 15 within 1.96 mV (row model_agreement).

### 6.2 V_REF against temperature at code 15 (tc bench, three corners)

![tc: settled V_REF at code 15 from -40 to 105 C at each process and supply](img/tc_temperature.png)

Settled V_REF at code 15 at -40, 0, 27, 65 and 105 C, at each corner's process and supply (whole
circuit). The box-method drift is 19.18 (tt), 47.48 (ss) and 8.46 (ff) ppm/C (row tc, at most 60;
the stretch of 30 is missed at ss). Each level is extrapolated from its run's refresh reads, by at
most 0.59 mV (tc_extrap_mv, at 105 C at ff).

### 6.3 The enable transient

![top15 at typical: V_REF, OUT, V_BG and X from enable](img/top15_typical.png)

V_REF, the OTA's output, V_BG and the summing node X from enable, code 15, typical (whole
circuit). Calibration (7 to 54 us: OUT leaving the comparator's trip point up or down in each
decision), sampling, the slow start-up ramp that carries C_L to 2.4 V, then steady periods with the
bandgap awake for 18 us of 50. The short dips of X to -0.45 V come when C_A is reset with s2
closing (note "X dips to -0.45 V when C_A is reset at the start of sleep").

### 6.4 Current by phase

![top15 at typical: the supply current's mean in each phase and its share of the period's average](img/current_by_phase.png)

### 6.5 The noise and the hold

![noise: the terms of the output noise estimate at code 15 at each corner](img/noise_terms.png)

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench
estimates the output noise at code 15 from .noise, kT/C and the hold it measures:

    v_n^2 = G^2 [v_bg^2(f < f_h) + w^2 v_bg^2(f > f_h)] + w^2 kT C_X / C_A^2 + v_ota^2 + kT / C_L
    w^2 = alpha / (2 - alpha),   f_h = alpha / (2 pi T),   T = 50 us

The hold is a first-order switched-capacitor low-pass: each refresh moves C_L the fraction alpha of
the way to OUT, V_L[k] = V_L[k-1] + alpha (V_OUT[k] - V_L[k-1]). Noise that each period samples
anew, the bandgap's and buffer's at the freeze through the gain G and the charge frozen on X,
reaches V_REF with the variance weight w^2 above the hold's corner f_h; the bandgap's noise below
f_h is the same in successive periods and passes whole. v_bg is the bandgap's and buffer's noise at
VB with C_S from one .noise run (1 Hz to 100 MHz), split at f_h by integrating its spectrum as
.noise does (a straight line on log-log axes a step); v_ota is the OTA's in refresh at VREF with
C_L, at full weight because it is the hold's own noise; kT/C_L is the hold switch opening (it
repeats a part of v_ota, kept). At code 15, G = 2, C_X = 12.2 pF, C_A = 4.01 pF, C_L = 50.5 pF.

![noise, kick run: V_REF after a charge of 250 fC is taken from C_L, five refreshes, each corner](img/hold_kick.png)

alpha comes from the noise bench's own run of the whole circuit at code 15 at the corner (the kick
run): 250 fC is taken from C_L in the first steady sleep after the start-up (a step of about
-5 mV), and V_REF is read 1 us after s3 opens at each of the next five refreshes. The corrections
are taken from one read to the next, at the same point of each period, so that what a period does
to V_REF outside its refresh drops out of their ratios. Each refresh returns the same fraction of
what is left (alpha_1 .. alpha_3, one for each pair of successive corrections), and alpha is their
geometric mean. The run refuses a kick under 1 mV, corrections that do not all undo it and alphas
that spread by more than 0.03. With the two-clock refresh (38-39) of this design, in the run named
at the top:

| corner | alpha (alpha_1, alpha_2, alpha_3) | f_h | w | G v_bg below f_h | G w v_bg above f_h | w v_x | v_ota | kT/C_L | vn_uv (rss) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.2215 (0.2215, 0.2215, 0.2214) | 705 Hz | 0.353 | 95.1 uV | 108.0 uV | 19.8 uV | 65.1 uV | 9.1 uV | 159.4 uV |
| slow_cold | 0.1984 (0.1984, 0.1984, 0.1983) | 631 Hz | 0.332 | 77.3 uV | 85.9 uV | 16.4 uV | 56.3 uV | 8.0 uV | 129.8 uV |
| fast_hot | 0.2550 (0.2551, 0.2551, 0.2548) | 812 Hz | 0.382 | 116.0 uV | 136.8 uV | 24.1 uV | 74.1 uV | 10.2 uV | 195.9 uV |

The worst, 195.9 uV at fast_hot, is under the row's 400 uV, the specification's stretch of 250 uV
and the project's target of 225 uV (row noise_target, a stretch row in that run and binding since,
as it was met there). The same .noise figures at full weight gave 388.8 uV at fast_hot. The costs of
the hold, from the same kick runs:

| corner | C_L the kick saw | time to 10% of a kick | largest charge a period for 1 mV | (1-alpha)/alpha |
|---|---|---|---|---|
| typical | 50.57 pF | 460 us | 11.2 fC | 3.52 |
| slow_cold | 55.52 pF | 521 us | 11.0 fC | 4.04 |
| fast_hot | 45.60 pF | 391 us | 11.6 fC | 2.92 |

The bench prints each term (vn_bg_lo_uv, G v_bg below f_h; vn_bg_hi_uv; vn_x_uv; vn_ota_uv;
vn_cl_uv) and vn_uv, and says that the figure is an estimate from .noise, kT/C and the measured
hold. It refuses a block at a wrong operating point, and an alpha that is missing, not a number, or
outside 0 to 1. The weighting was checked on a 3000-period record of the model with seeded samples
(note "The hold's noise weighting on a long record of the model", within 2%).

A low alpha averages the sampled noise and costs recovery: a charge q taken from C_L between
refreshes (the next stage's switching) leaves a step q/C_L that shrinks by 1 - alpha each refresh,
so the time to 10% of a kick is T ln 0.1 / ln(1 - alpha), and the largest charge a period that
leaves at most 1 mV before a refresh is alpha C_L x 1 mV. A droop d a period leaves a standing
error d (1 - alpha)/alpha below the refreshed level; with the droop row's 3 uV a period at fast_hot
it is 8.8 uV. The figures above are the kick runs'.

### 6.6 A code change

![code_step_up and code_step_down at typical: V_REF through a code change in sleep](img/code_step_typical.png)

V_REF through the two code-step benches at typical: enabled at code 0 or 15, the code changed at
165 us in sleep; the new start-up period first pulls V_REF down, then ramps it to the new level
(section 5).

## 7. The drawn core

Five leaf cells are drawn in Magic, each by its own script (layout/CELL.tcl), with the kit's Magic
device generators and explicit wires, taps and wells. The steps that several cells share (boxes,
vias, port labels, and the device rows, buses, rails and Metal3 verticals of the OTA, the ramp sink
and the bias) are in layout/draw.tcl. `make layout` runs the five scripts and writes
build/layout/CELL.gds. signoff/pavsc_core.toml judges each cell alone on its extracted netlist
(capacitance only) at typical, slow_cold and fast_hot, with zero DRC errors, an LVS match, and one
row on each of the array, the switches and the OTA (section 4.2). Its two planted faults are caught
in the run named at the top. array_top_plate_open leaves one unit's top plate off X and is caught by
LVS. cs_unit makes C_S3 a unit short in the schematic and the layout script alike, so LVS still
matches, and is caught by the row array_ratio.

The drawn cells, their sizes and their checks are listed below.

| cell | plan | size | DRC | LVS | extracted wiring |
|---|---|---|---|---|---|
| pavsc_caparray | 30 units of 16.3 x 16.3 um (0.40 pF) on a 7 x 5 grid with 5 dummies inside and a ring of 28 dummies, every group's centroid on the centre | 176.4 x 141.1 um | clean | match | 568 fF |
| pavsc_switches | NMOS row with s4_k beside each s1_k, PMOS row in one NWell above, gates out on Metal2 at the bottom and top edges | 27.5 x 10.0 um | clean | match | 19.4 fF |
| pavsc_ota | the pair interdigitated with a dummy at each end, sinks and mirror interdigitated, the trim DAC and the calibration cell as one array beside the folding nodes | 165.9 x 76.6 um | clean | match (43 devices, 23 ports) | 743 fF |
| pavsc_rampsink | the mirror and the five sinks as 28 units of 2u/4u on one IBR gate line over two rows, a dummy at each row's end, the RAMP and SLOW switches beside | 113.1 x 18.2 um | clean | match | 190 fF |
| pavsc_ibias | MN1 between the two halves of MN2, the PMOS mirror interdigitated with its diode in the middle, CK (cap_cmim 7 x 7 um), R1 (rppd, 20 segments of 30 um in series) | 99.6 x 32.1 um | clean | match | 216 fF |

The array's map is shown below, top row first. The digits 0 to 4 are C_S0 to C_S4 on BP0 to BP4,
A is C_A on OUTA and D is a dummy with both plates on VSS.

    D D D D D D D D D
    D 4 A 3 D 4 D 3 D
    D A 0 2 4 A 0 A D
    D 4 A 0 1 0 A 4 D
    D A D A 4 2 D A D
    D 3 D 4 0 3 A 4 D
    D D D D D D D D D

No unit has a 4-neighbour of its own group. A top plate couples to the bottom plates of its active
neighbours as well as to its own, so the map gives the C_S and C_A units the same mean number of
active neighbours (2.8 on the sides, 2.25 and 2.30 on the diagonals), and the ratio C_S/C_A keeps
those couplings in proportion. X joins the top plates on TopMetal1 straps in the upper half of each
unit and leaves on TopMetal2 at the top edge. An active unit with no active neighbour on a side has
a TopMetal1 stub over its own rim there, so every active unit sees the same wiring. The bottom
plates leave through a via4 under each unit on Metal4 tracks in the lower half of each row, then on
Metal3 trunks through the bottom edge.

The OTA, the ramp sink and the bias are built of rows drawn alike. The tap rail is at the bottom of
a row, then one Metal2 bus for each of the row's nets, then the devices with their gates on top.
Buses and gate lines leave the row sideways on Metal2 to Metal3 verticals in a channel beside the
rows, and Metal4 trunks join verticals of one net. The bias's R1 is drawn as 20 straight rppd
segments joined by Metal1 straps, because the generator's folded form leaves a gap of 0.13 um
between the body and the last head. Magic writes rppd without the EXTBlock layer (GDS 111/0), so
the resistor's cell carries EXTBlock as a mask hint over its poly grown by 0.18 um.

Every cell of the OTA's loop bench is drawn, and the margins on the extracted bias and ramp sink
are within 0.05 degree of those with their schematics. R1's segments add 38 heads of 70 ohm to the
resistor that the schematic simulates as one body (+0.9 %), so the extracted bias runs about 1 %
lower, 0.867 uA at typical against 0.876 uA in bias_start (note "The drawn bias and ramp sink: what
failed and how it was fixed").

![pavsc_caparray: 9 x 7 units; bottom-plate tracks on Metal4 and trunks on Metal3 at the left, X on TopMetal2 at the top](img/pavsc_caparray_layout.png)

![pavsc_switches: PMOS row in its NWell above, NMOS row below, gates out on Metal2 at the top and bottom edges](img/pavsc_switches_layout.png)

![pavsc_ota: DAC switches, DAC rows, pair and tail on the left; sinks, cascodes, mirror and bias on the right; Metal3 verticals between](img/pavsc_ota_layout.png)

![pavsc_rampsink: the two mirror rows on the left, their Metal3 channel, the switch row and its own channel, Metal4 trunks between the channels](img/pavsc_rampsink_layout.png)

![pavsc_ibias: beta-multiplier NMOS row at the bottom, start-up and enable row, the PMOS mirror in its NWell; the channel, CK and the 20 resistor segments on the right](img/pavsc_ibias_layout.png)

The pictures are drawn by `make layout-png` (layout/png.py, KLayout in batch with the kit's layer
colours, TopMetal1, TopVia1 and Vmim darker for a white background).

## 8. The model

model/pavsc_model.sv is a real-number model of the analog part, driven by the controller's RTL
unchanged. It works by events. On every change of an input it first advances V_REF over the
interval just ended, with the switch states that held through it, then applies the new states. Its
equations are the gain law, the charge on X, the refresh and the droop of "Model of
Switched-Capacitor Programmable Voltage Reference" by Boni and Caselli, section II.A. The settling
of the buffer and the OTA and the ramp's duration are not modelled.

The OTA's offset is referred to X, with t the trim code and C_T = C_S0 + .. + C_S4 + C_PX + C_A:

    v_off(t) = vos + vtrim (t - 16),   v_in = v_off(t) (+ vcal while s6 is open)
    open loop:          OUT = vtrip + a0 (v_in - V_X), within 0 .. vdd
    closed loop:        V_X = v_in - OUT / a0
    freeze (s2 opens):  Q_X = sum_k C_Sk (0 - V_BPk) + C_A (0 - V_A) + qfix
    amplify:            OUT = (C_T v_in - sum_k C_Sk V_BPk - Q_X) / (C_A + C_T / a0)
    refresh (s3):       V_REF = OUT + (V_REF - OUT) exp(-dt / tau_r), tau_b at BOOST
    hold:               V_REF falls at the rate droop

With the ideal quantities OUT is exactly 0.6 V + 0.12 V x code and the trim found is 16. A trim
bit draws its DAC current from the folding node FB, so vtrim is negative, about -0.5 mV a step, and
the calibration cell shifts the decision by about half a step, so the search ends on the code
nearest the null. `make model-run CODE=15 ARGS='+vbg=1.19 +vos=-2e-3'` runs the model around the
controller from power-up and prints each refresh read, the trim and the settled V_REF.

The model bench (pavsc.characterise) takes every quantity from a block bench at the corner, C_S
and C_A as capacitances measured on the extracted array. It runs the model at all 16 codes to
2014 us, where its V_REF has settled, and one whole-circuit run at code 15, whose settled V_REF is
extrapolated from its refresh reads (note "Settled V_REF from the refreshes' geometric approach"),
and prints err_mv. The quantities below are those of the sign-off of 06f9f11; the run named at the
top gives err_mv 0.57 / 1.51 / 0.33 mV at typical / slow_cold / fast_hot.

| quantity | bench | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| C_S0 .. C_S4 (pF) | model_array (extracted array, AC) | 2.0152 0.4031 0.8061 1.6114 3.2235 | 2.2140 0.4428 0.8856 1.7704 3.5415 | 1.8165 0.3633 0.7266 1.4524 2.9055 |
| C_A (pF) | model_array | 4.0296 | 4.4271 | 3.6321 |
| V_BG at the freeze (V) | model_sample | 1.20606 | 1.20864 | 1.20078 |
| buffer's part of V_B (mV) | model_sample | -0.373 | -1.419 | -0.477 |
| a0 (V/V) | model_ota | 13542 | 13415 | 15421 |
| vos at trim 16 (mV) | model_ota | -0.058 | -0.031 | -0.017 |
| vtrim (mV a step) | model_ota | -0.515 | -0.399 | -0.661 |
| vcal (mV) | model_ota | +0.054 | +0.006 | +0.135 |
| qfix (fC) | model_freeze | 1.74 | 1.49 | 1.94 |
| tau_r, tau_b (us) | ota_loop | 8.8, 3.1 | 10.6, 3.7 | 7.2, 2.6 |
| droop (V/s) | switches_droop | 0 | 0 | 0.06 |
| V_REF at code 15: model, transistors (V) | | 2.41182, 2.41149 | 2.41470, 2.41275 | 2.39958, 2.39897 |
| trim found: model, transistors | | 15, 15 | 15, 16 | 16, 16 |
| err_mv (row model_agreement, at most 2) | | 0.34 | 1.96 | 0.61 |

At slow_cold the model's search lands one step below the transistors' (its decision at trim 16 is
0.025 mV from the null, ten times finer than the comparator reads), which is 1.2 of the 1.96 mV;
the issue and the attempts to close it are in the note "The real-number model against the
transistors". The model leaves out the buffer's and the OTA's settling and the ramp's duration, so
its start-up and code-change dips are not the circuit's.

## 9. The controller

rtl/pavsc_ctrl.sv is checked three ways, each a row of section 4.1.

ctrl_reset holds rst_n low for 4 clocks with every other input unknown, then enables at code 15
for 300 clocks, and counts the output bits ever seen unknown at a falling clock edge.

ctrl_bench runs the controller around the model in Icarus and reads every output at each falling
clock edge. It plants OTA offsets from -7.2 to +6.9 mV (three of them under one trim step), changes
the code in amplify and in sleep, disables in every phase and resets from every phase, each followed
by a whole enable. Its 21 checks are the phase order, the calibration steps, az outside
calibration, the trim held, the steady and start-up order, break before make around s3 (three
checks), no plate shorted between s1 and s4, the OTA warm and OUT released before X freezes, C_A
reset with the OTA off, the trim found within one step, the code change, the disable order, the
outputs and restart after reset, the model's V_REF within 1 mV of its level, and a watchdog. It
prints each failure by name and `failures = N`.

The flow (`make flow`, flow/) takes the controller through the stock OpenROAD-flow-scripts for
ihp-sg13g2. OpenSTA then times the routed netlist with its extracted parasitics one corner at a
time (flow/sta.tcl), and the kit's KLayout DRC runs on the routed GDS. Its settings are listed
below.

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | timing repaired at both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | slow_1p08V_125C, fast_1p32V_m40C | VDDL spans 1.08 to 1.32 V |
| CORE_UTILIZATION, PLACE_DENSITY | 35, 0.60 | about 70 flops and 300 cells |
| CTS_CLUSTER_SIZE | 8 | the Liberty's fanout limit binds the clock tree too |
| HOLD_SLACK_MARGIN | 0.1 ns | the sign-off hold slack stays positive with the derate |
| tracks, Metal1 to Metal5 | 0.48 um in x, 0.42 um in y | the platform's tracks miss the cells' pin grid |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | the kit's decap cells break M1.b beside routed wires |
| derate | 5 % on late and early paths, clock and data | margin in setup and hold at each corner |
| outputs | 500 ns max, 0 min, 0.010 pF | each level shifter acts in the same clock as the edge |

en, cmp and code enter two-flop stages and rst_n acts directly on the flops, so no path from these
inputs is timed. The worst setup slack is 498.74 ns, the worst hold slack 0.1055 ns (fast corner),
and the router and the kit's DRC leave no violation (note "The controller through the kit's stock
OpenROAD flow"). The state register is kept binary through synthesis, so that its unused codes
return to IDLE as the RTL says.

## 10. Benches

Every bench is a plain ngspice deck in bench/, or a command that builds its decks from bench/*.inc,
and prints its figures as "name = value". The whole-circuit benches include bench/top.inc. It ramps
both supplies from 0 V in 2 us, so the run starts from an all-zero operating point, starts the
controller's 1 MHz clock (5 ns edges through 50 ohm) at 3.5 us, once the supplies have settled,
releases reset at 4.25 us and enables at 5.25 us (1 kOhm each), a quarter clock from the edges, so
that no digital event meets a time step that ngspice rejects on the ramp (design review K6; note
"The clock starts after the supplies settle"). The controller runs in Icarus through d_cosim,
bridged at VDDL with real edges and 2 kOhm, and VREF carries the next stage's gate (0.5 pF of
sg13_hv_nmos, 10 x 10 um). The whole-circuit runs print every 100 ns, which is also ngspice's
largest step, and use KLU and trapezoidal integration, neither of which the block benches and
.noise use (note "Sign-off time of the whole-circuit runs"). Block benches drive switch gates through
2 kOhm with 20 ns edges, as the level shifters would.

The benches of signoff/pavsc.toml, signoff/pavsc_core.toml and signoff/pavsc_crossing.toml and the
figures they print are listed below. A bench's core-minutes are the CPU time (user and system) of
its processes in the run named at the top, read from /proc every 2 s while it ran: 362.1 of the
run's 364.7 core-minutes; the rest is the builds, the tests and signoff itself. The flow's are those
of its OpenROAD and KLayout processes. In that run the decks that signoff runs itself (top15, top0,
the code steps, droop) ran two ngspice threads each; they now run one, which took 14% less CPU for a
top15 deck alone but no less under CI's load in the run of 159d6f6 (note "Sign-off time of the
whole-circuit runs").

| bench | what runs | figures | core-minutes |
|---|---|---|---|
| top15, top0 | the whole circuit from enable at code 15 or 0 to 264 us: the start-up period and two steady refreshes (pavsc.top); 3 corners and 8 mismatch samples each | vref_v (V_REF settled, extrapolated from the last three reads 1 us after s3 opens), vref_extrap_mv (the extrapolation's size), vref_step_mv (the last two reads), err_mv (against G x V_BG over the last wake clock), startup_err_mv, settle_us (from enable to the last time V_REF is 12 mV from its settled value), idd_ua (mean VDD current over the last steady period), x_min_v (lowest V(X) while s2 is open), residual_mv (mean V(X) over the last amplify clock), bp_at_s4_mv (highest selected plate 20 ns before its s4 closes), trim | 69.7, 67.9 |
| top15 in signoff/pavsc_crossing.toml | the whole circuit from enable at code 15 to 264 us at ff MOS, wcs passives and HBTs, -40 C, 3.0 V; nominal and 3 samples | as top15 | 19.7 |
| code_step_up, code_step_down | enabled at code 0 or 15, the code changed in the first steady sleep at 165 us, to 377 us: the new start-up period and two refreshes (pavsc.codestep) | settle_us (from the step), vref_min_v, vref_v (extrapolated as above), vref_extrap_mv, vref_step_mv, err_mv | 21.4, 21.3 |
| tc | the whole circuit at -40, 0, 27, 65 and 105 C at code 15 to 264 us (pavsc.tcrun) | tc_ppm (box method), V_REF at each temperature (extrapolated), tc_step_mv (the worst step of the last two reads), tc_extrap_mv (the largest extrapolation) | 72.3 |
| droop | the macro asleep with C_L charged to 2.4 V by a bench PMOS that turns off at 4 us | droop_uv (V_REF at 5 us against 55 us), vref_start_v | 1.2 |
| noise | .noise of the bandgap and buffer driving C_S = 8 pF, and of the OTA in refresh onto C_L; the whole circuit at code 15 to 414 us with 250 fC taken from C_L after the start-up and five refreshes read (bench/noise_alpha.inc); kT/C (pavsc.noise) | vn_uv and its terms, alpha and alpha_1..alpha_3, f_h_hz, w, kick_mv, cl_kick_pf, hold_tau_us, t_10pct_us, q_1mv_fc, standing_uv_per_uv (section 6.5) | 27.3 |
| model | block benches model_array, model_sample, model_ota, model_freeze, ota_loop and switches_droop at the corner, the model at 16 codes, one whole-circuit run at code 15 to 264 us (pavsc.characterise) | err_mv and the model's quantities (section 8) | 23.7 |
| bg_loop | the bandgap's loop broken at RT by a Norton injection, loaded by the buffer and C_S = 8 pF | pm_deg, ugf_hz, a0_db, vbg_op_v | under 0.1 |
| buf_loop | two buffers on one bandgap, each with C_S behind s1 (2 and 8 pF), broken at the feedback resistor | pm_deg (worse of pm_2p_deg and pm_8p_deg) | under 0.1 |
| ota_loop | six copies of the OTA loop, amplify, refresh and start-up at BOOST at codes 0 and 15, Middlebrook double injection at OUT | pm_deg (worst of six), a0_db (worse of OUT = 0.6 and 2.4 V), a0_boost_db | 7.7, and 10.4 in signoff/pavsc_core.toml |
| bg_start | the bandgap and buffer woken twice as in the steady period, C_S = 8 pF behind s1; 3 corners and 8 samples, and in signoff/pavsc_crossing.toml the two crossing corners and 8 samples each | wake_us (to V_BG within 0.5 mV, worse wake), vb_settle_us (VB to 0.3 mV of its final value), vb_err_mv (VB - V_BG at the freeze, 17 us after the wake), vce_max_v | 1.0, and 1.9 in signoff/pavsc_crossing.toml |
| bias_start | pavsc_ibias and pavsc_rampref from EN, loaded by the OTA and the ramp sink | wake_us (to their current within 1 %), ibias_ua, ioff_na, iota_ua, iota_off_na, ibr_na, ibrwake_us | 1.5 |
| ramp_time | the bias, the ramp reference and the ramp sink from EN, BP0 (five MIM units) precharged to 1.2 V and discharged from RAMP, then from RAMP with SLOW | ramp_us, slow_us (to 10 mV), unit_na, slowunit_na, ibr_na, ibrmp_na, ibota_na, rampwake_us | 2.9 |
| ota_offset | the OTA at trim 16 in closed loop with OUT at 1.2 V; 3 corners and 8 samples | ota_offset_mv, ota_offset_abs_mv, lsb_mv, cal_shift_lsb | 2.2 |
| cal_decision | one trim decision, X stepped 0.25 mV either side of the OTA's null, CMP read 6 us after the auto-zero through pavsc_lvldn | cmp_pos_frac, cmp_neg_frac (V(CMP)/VDDL), out_pos_v, out_neg_v | 1.5 |
| ctrl_reset | bench/ctrl_reset_tb.sv in Icarus through reset and a whole enable sequence | unknown_outputs | under 0.1 |
| ctrl_bench | bench/ctrl_bench.sv, the controller around the model, every output checked every clock | failures | under 0.1 |
| flow | the controller through the stock OpenROAD flow, OpenSTA at the slow and fast corners, the kit's DRC | setup_slack_ns, hold_slack_ns, route_violations | about 5.3 |
| array_ratio | 1 V AC on X of the extracted array, every bottom plate held at 0 V by its own source | cs_pf, ca_pf, ratio_err_pct | under 0.1 |
| switches_droop | C_L = 50 pF at 2.4 V held by the extracted switches alone through one 50 us sleep | droop_uv | under 0.1 |

crossings/pavsc_crossings.toml runs the block benches and bench/lvl.sp (both level shifters) once at
four crossed corners, outside CI (`make crossings`). They are slow MOS at -40 C and 3.6 V, fast MOS
at 105 C and 3.0 V, and fast or slow MOS with the passives and HBTs of the other side at 3.3 V and
27 C. top15 runs at the first two, the MOS crossings, where the ramp's and the OTA's speeds part
most. The results are in the note "Crossings: each block's shortest bench at the crossed corners".

The Makefile's targets are listed below.

| target | what it does |
|---|---|
| `make` | the leaf cells' netlists, the drawn cells' GDS and the controller's Icarus image |
| `make vref` | the whole circuit at typical, code 15, printing V_REF |
| `make test` | the measurement tests and the whole sign-off of the three configurations (what CI runs) |
| `make layout`, `make layout-png` | the drawn cells' GDS, and one small PNG of each for this datasheet |
| `make model-run` | the model driven by the controller (CODE=, TSTOP_US=, ARGS='+vbg=...') |
| `make model-noise` | the hold's noise weighting on a 3000-period record of the model with seeded samples (SEED=, TAU_R=, CODE=); fails outside 0.9-1.1 |
| `make ctrl-bench`, `make ctrl-reset` | the controller's self-checking bench and reset test |
| `make flow`, `make flow-figures` | the controller through the stock flow, and its three figures |
| `make crossings` | the crossed corners, outside CI, log in build/crossings.log |
| `make corner-samples` | top15's eight mismatch samples at slow_cold and fast_hot, outside CI, runs in build/corner-samples |
| `make sheet`, `make plots` | this datasheet's row tables and curves from the last `make test` |

## 11. Open items

Nothing stands in signoff/pending: every row of the specification, of the drawn core and of the
cold crossing is built and met in the run named at the top. What is still open, and why:

- The current: 4.77 uA at typical against the project's 4.0 uA target, and 6.40 uA at fast_hot
  against 5 uA at every corner (section 4.3). Both stretch rows are missed after two recorded
  attempts (note "A ramp current flat in temperature leaves the cold corner slow"); the next is a
  ramp that ends when the plates reach VSS (design review I4, J4, L3).
- Settling at code 15: 131.95 us at slow_cold against the project's 125 us target (stretch); the
  start-up ramp now outruns the OTA at BOOST with C_L there.
- The drift stretch: 39.37 ppm/C at ss against 30. It is a goal beyond the row, which is met;
  the drift is the untrimmed bandgap's, mostly a slope at ss (design review I6).
- model_agreement: 1.51 mV of 2 at slow_cold, where the model and the transistors land one trim
  step apart (section 8; design review J2).
- CI's time: 49.8 minutes and 364.7 core-minutes in the run named at the top, and 53.8 minutes and
  393.4 core-minutes for 159d6f6 (one ngspice thread a deck, the same figures), against the 30
  minutes and 200 core-minutes that CI is kept to (31.5 minutes and 231.2 core-minutes for 45dcbfd,
  before the cold crossing's configuration). Section 10 gives each bench's share, and the note
  "Sign-off time of the whole-circuit runs" the economies made and those left.
- Under mismatch at the outer corners (`make corner-samples`, note "Mismatch samples at slow_cold
  and fast_hot"), rows that CI holds only at typical's samples or at the nominal corners are
  missed in some samples; the note lists them.
- Design review findings entered as open (doc/design_review.rst): I2, I4, I6, I9, J1, J2, J4, J5,
  K1, K2, L1-L4, among them a code change that dips below both levels (I2, J1), a re-enable that
  dumps the held level (K2) and the buffer's mismatch (K1).
- ota_offset prints cal_shift_lsb from a closed-loop operating point, which is not what the
  search sees (note "Calibration: a decision that reads small offsets both ways, and a search that
  rounds").
- Drawn: the five cells of the core; the bandgap, the buffer, the ramp reference, the level
  shifters, C_L and the macro's top level are not drawn, and antenna and density rules are not run
  on the drawn cells.
