# pavsc datasheet (schematic and extracted core)

pavsc holds one of 16 levels, V_REF = (5 + code)/10 x V_BG = 0.6 V + 0.12 V x code nominal, on a
50 pF on-chip C_L, refreshed every 50 us from a duty-cycled bandgap, buffer and switched-capacitor
gain stage, on IHP SG13G2 (sg13_hv MOS, npn13G2, rppd, cap_cmim). Every figure below comes from
ngspice 45 with the controller's RTL in Icarus through d_cosim. In the recorded sign-off run
(section 4) the three leaf cells of the programmable-gain core drawn then, pavsc_ota (with its trim DAC),
pavsc_caparray and pavsc_switches, are simulated from their extracted layouts (capacitance only);
every other block is its schematic, with the kit's junction areas and estimated wire loads. Each
figure says which. The bias and the ramp sink have been drawn since (section 6); the whole-circuit
benches have not been run on them yet.

## 1. Pins (pavsc_top)

The macro's pins, with their levels:

| pin | level | function |
|---|---|---|
| VDD | 3.0-3.6 V | analog supply |
| VDDL | 1.08-1.32 V | logic supply of the controller and of the shifters' low side |
| VSS | 0 V | ground and substrate |
| VREF | 0.6-2.4 V | the held reference, on C_L (50 pF) |
| EN_BG, EN_OTA, BOOST, RAMP, SLOW, S1_0..4, S4_0..4, S2, S5, S6, S3, T0..T4, AZ | VDDL | from pavsc_ctrl: enables, switch controls (1 = closed), trim code, the comparator's auto-zero |
| CMP | VDDL | OTA output high, read back by the controller during calibration |

pavsc_ctrl (rtl/pavsc_ctrl.sv): clk (1 MHz), rst_n, en, code[3:0], cmp in; the controls above and
ready out. cmp passes two flops before the search uses it.

## 2. Sequence and timing (1 MHz clock)

The controller runs these phases from enable; clock numbers count from each phase's first clock:

| phase | clocks | what happens |
|---|---|---|
| calibration | 47 | bandgap, bias and OTA on at normal bias, OTA open loop on grounded inputs (s2 closed, s5 and s6 open, the OTA's calibration cell on); 2 clocks of auto-zero, then 5 steps MSB first of 9 clocks: 1 of auto-zero (OUT held at the comparator's trip point), 8 open; cmp (as it was 6 us after the release) high keeps the bit |
| sample | 16 | selected plates: s4 opens, then s1 closes onto VB; the OTA off to clock 12 while s2, s5 and s6 reset C_A; s6 opens at 12, the OTA starts at 13, s5 opens at 14 |
| start-up | 93 | 0 X freezes (s2 opens); 1 s6 and s3 close, s1 opens, bandgap off, BOOST on; 2-63 the ramp at SLOW; 64 s4 closes; BOOST off after 75; s3 held at normal bias to 91, open at 92 |
| steady period | 50, repeated | 0 wake (bandgap, buffer), 1 s1 closes, 12 s6 opens, 13 OTA on, 14 s5 opens, 15 X freezes (s2 opens), 16 s6 closes, s1 opens, bandgap and buffer off, 17-36 ramp, 37 s4 closes, 38-40 refresh (s3), 41 s3 open, 42 s5 and s2 close and the OTA goes off, 42-49 sleep |
| code change | | taken in sleep: the new code is latched, then sample and start-up run again (ready low) |
| disable | 3 | s3 opens first, then s5 and s2 close, then all off |

Why it differs from the first design, each for a finding of the design review (doc/design_review.rst):
the comparator is auto-zeroed at each decision and the search rounds (G4, H2); C_A is reset with
the OTA off, and OUT leaves its low rail before X freezes (G3); both ramps are long enough for the
ramp sink at -40 C, and the steady ramp starts a clock after s6 closes (G2); the start-up period
holds BOOST until OUT has caught up with C_L, then 16 clocks at normal bias (G1, H1).

## 3. Behaviour on a code change

A code change in sleep samples with the new code and runs the start-up period again, with ready
low. With C_L charged, the start-up period first pulls V_REF toward the ramp's starting level: s3
closes onto C_L while the plates still hold VB, so OUT, and V_REF with it, go down before the
ramp brings them to the new level. The code-step benches of the run in section 4 give, from the
code step (whole circuit, the OTA, array and switches extracted):

| change | lowest V_REF during the change (typical / slow_cold / fast_hot) | to within 12 mV of the new level (row at most 150 us) |
|---|---|---|
| code 0 to 15 (0.6 V to 2.4 V) | 0.21 / 0.19 / 0.23 V | 72.9 / 92.4 / 58.5 us |
| code 15 to 0 (2.4 V to 0.6 V) | 0.33 / 0.31 / 0.35 V | 64.3 / 84.6 / 51.2 us |

A load on VREF therefore sees V_REF fall to about 0.2-0.35 V for tens of microseconds on any code
change between these two codes, and must wait for ready (the plan read about 1 V for a change
from 15 to 14 at slow_cold; a one-code change was not run here).

## 4. Electrical characteristics

From signoff's spec/table.md of the whole sign-off run (`make test`: `signoff run` on
signoff/pavsc_core.toml, then on signoff/pavsc.toml), run by `bash .ci/run` on a clean clone of
commit b68c555, 2026-12-23, 47.9 minutes on 8 cores (the commits after it change documents, one
comment of the controller, the Makefile's plots target, and move three computations of the post
scripts into shared helpers of pavsc.top, checked by the tests and one typical run of top0, tc and
code_step_down, and let the top benches' millivolt figures stand as printed, which a lone-corner
run needs, and draw the bias and the ramp sink, section 6). Worst is the worst over the
corners typical
(tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives and HBT) and fast_hot (ff, 3.6 V,
105 C, bcs), and over 8 fixed-seed mismatch samples at typical where the row says so. The table's
own words "on the schematic" are signoff's for a configuration of kind models; which netlist each
row's bench simulates is in the table after it. The verdict of that run is SIGNOFF OPEN pavsc:
the rows not met stand in signoff/pending with their reasons; nothing here is signed off. The
rows after the router's violations are the project's own (design review G1-G9), not locked.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| V_REF at code 15, settled, within 1% of 2.400 V (whole circuit, transistors) | at least 2.376, at most 2.424 | 2.4114 | V | typical | 2.4114 | 2.4114 | met on the schematic |
| V_REF at code 15, settled, within half a 120 mV step of 2.400 V at every corner | at least 2.34, at most 2.46 | 2.4129 | V | slow_cold | 2.3985 | 2.4129 | met on the schematic |
| \|V_REF - 2.0*V_BG\| at code 15, after offset calibration | at most 12 | 4.3319 | mV | slow_cold | 0.67093 | 4.3319 | met on the schematic |
| \|V_REF - 0.5*V_BG\| at code 0, after offset calibration | at most 12 | 1.4812 | mV | fast_hot | 0.22882 | 1.4812 | met on the schematic |
| the same at code 15, every sample of a fixed-seed mismatch run | at most 12 | 6.6398 | mV | typical sample 7 | 0.85819 | 6.6398 | met on the schematic |
| the same at code 0, every sample of a fixed-seed mismatch run | at most 12 | 1.7622 | mV | typical sample 7 | 0.37638 | 1.7622 | met on the schematic |
| from enable to V_REF within 12 mV of its final value, code 15 | at most 150 | 139.31 | us | slow_cold | 105.5 | 139.31 | met on the schematic |
| from enable to V_REF within 12 mV of its final value, code 0 | at most 150 | 132.07 | us | slow_cold | 98.465 | 132.07 | met on the schematic |
| output noise at code 15, rms, estimated from .noise plus kT/C | at most 400 | 388.8 | uV | fast_hot | 280.5 | 388.8 | met on the schematic |
| output noise at code 15, stretch | at most 250 | 388.8 | uV | fast_hot | 280.5 | 388.8 | missed on the schematic (stretch) |
| V_REF droop over one 50 us refresh period at code 15 | at most 500 | 3 | uV | fast_hot | 3 | 3 | met on the schematic |
| V_REF at code 15, box method over -40 to 105 C, at each process corner | at most 60 | 46.46 | ppm/C | slow_cold | 9.536 | 46.46 | met on the schematic |
| V_REF drift at code 15, stretch | at most 30 | 46.46 | ppm/C | slow_cold | 9.536 | 46.46 | missed on the schematic (stretch) |
| average current from the analog supply over a steady refresh period, logic excluded | at most 5 | 4.5706 | uA | typical | 4.5706 | 4.5706 | met on the schematic |
| phase margin of the bandgap's amplifier loop | at least 60 | 83.352 | deg | fast_hot | 83.352 | 86.489 | met on the schematic |
| phase margin of the unity-gain buffer driving C_S (worst of codes 0 and 15) | at least 60 | 86.14 | deg | fast_hot | 86.14 | 87.751 | met on the schematic |
| phase margin of the OTA in amplify and refresh (worst of codes 0 and 15, with and without C_L) | at least 60 | 77.627 | deg | fast_hot | 77.627 | 79.564 | met on the schematic |
| from the bandgap's enable, from fully discharged nodes, to V_BG within 0.5 mV of its final value | at most 20 | 7.9106 | us | slow_cold | 4.0794 | 7.9106 | met on the schematic |
| from the OTA bias's enable to its current within 1% of final | at most 5 | 0.79471 | us | slow_cold | 0.71612 | 0.79471 | met on the schematic |
| \|settled V_REF at code 15, model - transistors\|, parameters from block benches at the same corner | at most 2 |  | mV |  |  |  | not measured |
| failed checks of the controller's self-checking bench around the model | at most 0 |  | count |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 | 0 | count | typical | 0 | 0 | met |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| violations left by the router and the kit's DRC on the routed controller | at most 0 |  | count |  |  |  | not measured |
| V_REF when the start-up period ends against its settled value, code 15 (G1, H1) | at most 2 | 0.6317 | mV | fast_hot | 0.0794 | 0.6317 | met on the schematic |
| V_REF when the start-up period ends against its settled value, code 0 (G1, H1) | at most 2 | 0.30542 | mV | slow_cold | 0.1417 | 0.30542 | met on the schematic |
| highest selected bottom plate when its s4 closes, code 15 (G2) | at most 10 | 7.2677 | mV | slow_cold | 0.076792 | 7.2677 | met on the schematic |
| highest selected bottom plate when its s4 closes, code 0 (G2) | at most 10 | 2.169 | mV | slow_cold | 0.0089155 | 2.169 | met on the schematic |
| lowest V(X) while s2 is open, code 15 (F1, G2) | at least -0.1 | -0.096712 | V | fast_hot | -0.096712 | -0.059581 | met on the schematic |
| lowest V(X) while s2 is open, code 0 (F1, G2) | at least -0.1 | -0.022302 | V | fast_hot | -0.022302 | -0.017519 | met on the schematic |
| \|V(X)\| over the last clock of amplify after calibration, code 15 (G4, H2) | at most 0.5 | 0.33023 | mV | slow_cold | 0.1776 | 0.33023 | met on the schematic |
| \|V(X)\| over the last clock of amplify after calibration, code 0 (G4, H2) | at most 0.5 | 0.31828 | mV | typical | 0.13695 | 0.31828 | met on the schematic |
| the same, code 15, every sample of the fixed-seed mismatch run | at most 0.5 | 0.30152 | mV | typical sample 6 | 0.0049806 | 0.30152 | met on the schematic |
| the same, code 0, every sample of the fixed-seed mismatch run | at most 0.5 | 0.33836 | mV | typical sample 6 | 0.0025847 | 0.33836 | met on the schematic |
| the last two refresh reads of V_REF agree: the code-15 figures are taken settled (G6) | at most 1 | 0.2502 | mV | fast_hot | 0.0328 | 0.2502 | met on the schematic |
| the last two refresh reads of V_REF agree: the code-0 figures are taken settled (G6) | at most 1 | 0.12777 | mV | slow_cold | 0.05755 | 0.12777 | met on the schematic |
| the OTA's input offset before calibration (trim at mid-code) lies inside the trim's range (G7) | at most 7.5 | 0.20974 | mV | typical | 0.15091 | 0.20974 | met on the schematic |
| the same, every sample of a fixed-seed mismatch run | at most 7.5 | 4.861 | mV | typical sample 5 | 0.2168 | 4.861 | met on the schematic |
| largest collector-emitter voltage of the bandgap's HBTs, VDD at the corner (G8) | at most 1.5 | 1.0389 | V | slow_cold | 0.90427 | 1.0389 | met on the schematic |
| bandgap wake-up to 0.5 mV, every sample of a fixed-seed mismatch run (G9) | at most 20 | 7.0429 | us | typical sample 3 | 5.8093 | 7.0429 | met on the schematic |
| V_REF at the start of the droop run is the 2.4 V held (the droop is not read from an empty C_L) | at least 2.39, at most 2.41 | 2.4001 | V | fast_hot | 2.4001 | 2.4001 | met on the schematic |
| code 0 to 15 in sleep: from the step to V_REF within 12 mV of its new settled value (R2) | at most 150 | 92.387 | us | slow_cold | 58.457 | 92.387 | met on the schematic |
| code 15 to 0 in sleep: from the step to V_REF within 12 mV of its new settled value (R2) | at most 150 | 84.587 | us | slow_cold | 51.237 | 84.587 | met on the schematic |
| a trim decision 0.25 mV above the OTA's null reads high, 6 us after the auto-zero (G4) | at least 0.9 | 1 | VDDL | typical | 1 | 1 | met on the schematic |
| a trim decision 0.25 mV below the OTA's null reads low, 6 us after the auto-zero (G4) | at most 0.1 | 2.4063e-07 | VDDL | fast_hot | 2.1596e-11 | 2.4063e-07 | met on the schematic |

Which netlist each bench simulated in that run (signoff/pavsc.toml gave the three cells drawn
then their layout keys, so every bench that instantiates one of them simulated its extracted
netlist, capacitance only; every other block was its schematic). It now gives pavsc_ibias and
pavsc_rampsink theirs too: a run from now on simulates the bias and the ramp sink extracted in every
bench below that has them, without their two estimated wire loads.

| benches | drawn cells in them, simulated extracted | blocks simulated as schematics |
|---|---|---|
| top15, top0, code_step_up, code_step_down, tc, droop (the whole macro) | pavsc_ota, pavsc_caparray, pavsc_switches | bandgap, buffer, bias, ramp sink, level shifters (with estimated wire loads); the controller is RTL in Icarus |
| noise | pavsc_ota, pavsc_caparray | bandgap, buffer, bias, ramp sink |
| ota_loop, ota_offset, cal_decision, bias_start | pavsc_ota | bias, ramp sink (and in cal_decision the comparator shifter) |
| bg_loop, buf_loop, bg_start | none | bandgap, buffer |
| ctrl_reset | none | the controller's RTL in Icarus |

## 5. Curves

![top15 at typical: V_REF, OUT, V_BG and X from enable](img/top15_typical.png)

V_REF, the OTA's output, V_BG and the summing node X from enable, code 15, typical corner (whole
circuit, the OTA, array and switches extracted; `make plots` from the top.txt table of the run in
section 4). Calibration (7 to 54 us: OUT leaving the comparator's trip point up or down in each
decision), sampling, the slow start-up ramp that carries C_L to 2.4 V, then steady periods with
the bandgap awake for 16 us of 50. The short dips of X to -0.45 V come when C_A is reset with s2
closing (note "X dips to -0.45 V when C_A is reset at the start of sleep").

![code_step_up and code_step_down at typical: V_REF through a code change in sleep](img/code_step_typical.png)

V_REF through the two code-step benches at typical (same run, `make plots`): enabled at code 0 or
15, the code changed at 165 us in sleep; the new start-up period first pulls V_REF down, then
ramps it to the new level (section 3).

## 6. The drawn core

layout/pavsc_core.tcl (`make layout`) draws five leaf cells with the kit's Magic device generators
and explicit wires: the three of the programmable-gain core, and the bias and the ramp sink that
the OTA's loop bench runs with it. signoff/pavsc_core.toml judges each cell alone on its extracted
netlist (capacitance only) at typical, slow_cold and fast_hot: zero DRC errors, an LVS match, and
one row on each of the array, the switches and the OTA. Its last run (`make netlists layout`, then
`signoff run signoff/pavsc_core.toml -j 2`, after the bias and the ramp sink were drawn; 3.5
minutes) ends SIGNOFF PASS pavsc_core; its rows (signoff's spec/table.md of that run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| C_S(code 15)/C_A of the drawn array against 2, top-to-bottom-plate coupling only (architecture, Budgets: cap ratio) | at most 0.05 | 0.0017897 | % | fast_hot | 0.0014683 | 0.0017897 | met |
| V_REF droop on C_L = 50 pF held by the drawn switches alone over one 50 us sleep, s3 open | at most 500 | 3 | uV | fast_hot | 0 | 3 | met |
| worst phase margin of the OTA's six loops (amplify, refresh, start-up at BOOST; codes 0 and 15) on the extracted cell | at least 60 | 77.66 | deg | fast_hot | 77.66 | 79.592 | met |

| cell | size | DRC | LVS | extracted wiring |
|---|---|---|---|---|
| pavsc_caparray: 30 units of 16.3 x 16.3 um (0.40 pF), common centroid, a ring of 28 dummies and 5 inside | 176.4 x 141.1 um | clean | match | 568 fF |
| pavsc_switches: s1_k, s4_k, s2, s5, s6, s3 | 27.5 x 10.0 um | clean | match | 19.4 fF |
| pavsc_ota: pair interdigitated with a dummy at each end, sinks and mirror interdigitated, the trim DAC and the calibration cell as one array beside the folding nodes | 165.9 x 76.6 um | clean | match (43 devices, 23 ports) | 743 fF |
| pavsc_rampsink: the mirror and the five sinks as 28 units of 2u/4u on one IBR gate line, interdigitated over two rows with a dummy at each row's end; the RAMP and SLOW switches beside | 113.1 x 18.2 um | clean | match | 190 fF |
| pavsc_ibias: MN1 between the two halves of MN2, the PMOS mirror interdigitated with its diode in the middle, CK (cap_cmim 7 x 7 um), R1 (rppd, 20 segments of 30 um in series) | 99.6 x 32.1 um | clean | match | 216 fF |

The OTA's row now counts: every cell of its bench is drawn, and the margins on the extracted bias
and ramp sink are within 0.05 degree of those with their schematics. R1's segments add 38 heads
of 70 ohm to the resistor that the schematic simulates as one body (+0.9 %), so the extracted bias
runs about 1 % lower: 0.867 uA at typical against 0.876 uA in bias_start (note "The drawn bias and
ramp sink: what failed and how it was fixed"). The planted fault array_top_plate_open (one unit's
top plate off X) is caught by LVS.

![pavsc_caparray: 9 x 7 units; bottom-plate tracks on Metal4 and trunks on Metal3 at the left, X on TopMetal2 at the top](img/pavsc_caparray_layout.png)

![pavsc_switches: PMOS row in its NWell above, NMOS row below, gates out on Metal2 at the top and bottom edges](img/pavsc_switches_layout.png)

![pavsc_ota: DAC switches, DAC rows, pair and tail on the left; sinks, cascodes, mirror and bias on the right; Metal3 verticals between](img/pavsc_ota_layout.png)

![pavsc_rampsink: the two mirror rows on the left, their Metal3 channel, the switch row and its own channel, Metal4 trunks between the channels](img/pavsc_rampsink_layout.png)

![pavsc_ibias: beta-multiplier NMOS row at the bottom, start-up and enable row, the PMOS mirror in its NWell; the channel, CK and the 20 resistor segments on the right](img/pavsc_ibias_layout.png)

(`make layout-png`, KLayout with the kit's layer colours.)

## 7. Not done yet

The real-number model and its agreement row, the controller's self-checking bench and its
stock-flow run, and two of the four planted faults (a C_S unit short, the search's sign): each is
a row of signoff/pending. The whole-circuit benches have not yet been run with the bias and the
ramp sink drawn.
