# pavsc datasheet (first cut, schematic)

pavsc holds one of 16 levels, V_REF = (5 + code)/10 x V_BG = 0.6 V + 0.12 V x code nominal, on a
50 pF on-chip C_L, refreshed every 50 us from a duty-cycled bandgap, buffer and switched-capacitor
gain stage, on IHP SG13G2 (sg13_hv MOS, npn13G2, rppd, cap_cmim). Every figure below comes from the
schematic (xschem leaf cells with the kit's junction areas and estimated wire loads), simulated in
ngspice 45 with the controller's RTL in Icarus through d_cosim. Since that run two leaf cells of
the core are drawn (section "Drawn core"); the whole-circuit figures have not been rerun on their
extracted netlists yet.

## Pins (pavsc_top)

| pin | level | function |
|---|---|---|
| VDD | 3.0-3.6 V | analog supply |
| VDDL | 1.08-1.32 V | logic supply of the controller and of the shifters' low side |
| VSS | 0 V | ground and substrate |
| VREF | 0.6-2.4 V | the held reference, on C_L (50 pF) |
| EN_BG, EN_OTA, BOOST, RAMP, SLOW, S1_0..4, S4_0..4, S2, S5, S6, S3, T0..T4 | VDDL | from pavsc_ctrl: enables, switch controls (1 = closed), trim code |
| CMP | VDDL | OTA output high, read back by the controller during calibration |

pavsc_ctrl (rtl/pavsc_ctrl.sv): clk (1 MHz), rst_n, en, code[3:0], cmp in; the controls above and
ready out.

## Sequence (1 MHz clock)

| phase | clocks | what happens |
|---|---|---|
| calibration | 57 | bandgap, bias and OTA on at normal bias, OTA open loop on grounded inputs (s2 closed, s6 open); 2 clocks of reset, then 5 SAR steps MSB first, each 1 clock of OUT reset (s5) and 10 to decide; cmp high keeps the bit |
| sample | 16 | selected plates: s4 opens, then s1 closes onto VB; s2, s5, s6 closed (C_A reset) |
| start-up | 62 | s2, s5 open; s1 opens, bandgap off, BOOST on and s3 closed; ramp at SLOW for 48 clocks, s4 at clock 50; s3 and BOOST held to clock 61 while C_L settles |
| steady period | 50, repeated | 0 wake (bandgap, buffer), 1 s1 closes, 13 OTA on, 16 s2 and s5 open, 17 s1 opens and the ramp starts, 32 s4 closes, 33-38 refresh (s3), 40 s5 and s2 close and the OTA goes off, 40-49 sleep |
| code change | | in sleep: the new code is latched, then sample and start-up run again |
| disable | 3 | s3 opens first, then s5 and s2 close, then all off |

This differs from the architecture's plan in three places, each for a reason found here: sampling
follows the last trim decision and all five decisions are at normal bias (second review, cases 1
and 3); a code change samples before its start-up period (case 2); the start-up ramp and hold and
the steady ramp are longer, for the -40 C corner (note "Programming error and settling at
slow_cold").

## Results

From signoff's spec/table.md of the whole sign-off run (`make test`, i.e. `signoff run signoff/pavsc.toml`) on a clean clone of commit 1956e0b, 2026-12-22, 16.6 minutes on 8 cores. Every figure comes from the schematic (transistor-level xschem leaf cells with junction areas and estimated wire loads, the controller's RTL in Icarus through d_cosim); no layout is drawn yet. Worst is the worst over the corners typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs) and fast_hot (ff, 3.6 V, 105 C, bcs), and over 8 fixed-seed mismatch samples where the row says so. The verdict of that run is SIGNOFF OPEN: every row that misses or is not built yet stands in signoff/pending with its reason; nothing here is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| V_REF at code 15, settled, within 1% of 2.400 V (whole circuit, transistors) | at least 2.376, at most 2.424 | 2.4167 | V | typical | 2.4167 | 2.4167 | met on the schematic |
| V_REF at code 15, settled, within half a 120 mV step of 2.400 V at every corner | at least 2.34, at most 2.46 | 2.4167 | V | typical | 2.4 | 2.4167 | met on the schematic |
| \|V_REF - 2.0*V_BG\| at code 15, after offset calibration | at most 12 | 17.236 | mV | slow_cold | 4.685 | 17.236 | missed on the schematic |
| \|V_REF - 0.5*V_BG\| at code 0, after offset calibration | at most 12 | 6.5634 | mV | fast_hot | 0.83974 | 6.5634 | met on the schematic |
| the same at code 15, every sample of a fixed-seed mismatch run | at most 12 | 7.1625 | mV | typical sample 5 | 0.099529 | 7.1625 | met on the schematic |
| the same at code 0, every sample of a fixed-seed mismatch run | at most 12 | 6.2904 | mV | typical sample 5 | 2.2303 | 6.2904 | met on the schematic |
| from enable to V_REF within 12 mV of its final value, code 15 | at most 150 | 231.16 | us | slow_cold | 113.53 | 231.16 | missed on the schematic |
| from enable to V_REF within 12 mV of its final value, code 0 | at most 150 | 134.74 | us | slow_cold | 106.64 | 134.74 | met on the schematic |
| output noise at code 15, rms, estimated from .noise plus kT/C | at most 400 | 388.8 | uV | fast_hot | 280.5 | 388.8 | met on the schematic |
| output noise at code 15, stretch | at most 250 | 388.8 | uV | fast_hot | 280.5 | 388.8 | missed on the schematic (stretch) |
| V_REF droop over one 50 us refresh period at code 15 | at most 500 | 3 | uV | fast_hot | 3 | 3 | met on the schematic |
| V_REF at code 15, box method over -40 to 105 C, at each process corner | at most 60 | 140 | ppm/C | slow_cold | 6.905 | 140 | missed on the schematic |
| V_REF drift at code 15, stretch | at most 30 | 140 | ppm/C | slow_cold | 6.905 | 140 | missed on the schematic (stretch) |
| average current from the analog supply over a steady refresh period, logic excluded | at most 5 | 4.5227 | uA | typical | 4.5227 | 4.5227 | met on the schematic |
| phase margin of the bandgap's amplifier loop | at least 60 | 83.352 | deg | fast_hot | 83.352 | 86.489 | met on the schematic |
| phase margin of the unity-gain buffer driving C_S (worst of codes 0 and 15) | at least 60 | 86.14 | deg | fast_hot | 86.14 | 87.751 | met on the schematic |
| phase margin of the OTA in amplify and refresh (worst of codes 0 and 15, with and without C_L) | at least 60 | 80.554 | deg | fast_hot | 80.554 | 82.176 | met on the schematic |
| from the bandgap's enable, from fully discharged nodes, to V_BG within 0.5 mV of its final value | at most 20 | 7.9106 | us | slow_cold | 4.0794 | 7.9106 | met on the schematic |
| from the OTA bias's enable to its current within 1% of final | at most 5 | 0.79695 | us | slow_cold | 0.71771 | 0.79695 | met on the schematic |
| \|settled V_REF at code 15, model - transistors\|, parameters from block benches at the same corner | at most 2 |  | mV |  |  |  | not measured |
| failed checks of the controller's self-checking bench around the model | at most 0 |  | count |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 | 0 | count | typical | 0 | 0 | met |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| violations left by the router and the kit's DRC on the routed controller | at most 0 |  | count |  |  |  | not measured |

## Drawn OTA

layout/pavsc_ota.tcl (`make layout-ota`) draws pavsc_ota with the kit's Magic generators;
`signoff run signoff/pavsc_ota.toml` judges it alone on its extracted netlist (capacitance only)
at typical, slow_cold and fast_hot, with the bias and the ramp sink of its bench still as
schematics. Its verdict: SIGNOFF OPEN, the phase-margin row being on signoff/pending only because
those two cells are not drawn (note "The drawn OTA: what failed and how it was fixed").

| cell | size | DRC | LVS | extracted wiring | its row | worst |
|---|---|---|---|---|---|---|
| pavsc_ota: pair interdigitated with a dummy at each end, sinks and mirror interdigitated, the 5-bit trim DAC and the calibration cell as one array beside the folding nodes | 165.9 x 76.6 um | clean | match (43 devices, 23 ports) | 743 fF | phase margin of the OTA's six loops, at least 60 deg | 77.6 deg (fast_hot; 80.8 on the schematic) |

![pavsc_ota: DAC switches, DAC rows, pair and tail on the left; sinks, cascodes, mirror and bias on the right; Metal3 verticals between](img/pavsc_ota_layout.png)

(`make layout-ota-png`, KLayout with the kit's layer colours.)

## Curves

![top15 at typical: V_REF, OUT, V_BG and X from enable](img/top15_typical.png)

V_REF, the OTA's output, V_BG and the summing node X from enable, code 15, typical corner
(schematic; written by `python3 -m pavsc.plots` from the top.txt table of `signoff sim
signoff/pavsc.toml top15 --corner typical --samples 0` on the design of commit 3838623, whose
figures were V_REF = 2.4167 V, err 4.69 mV, settling 127 us and 4.52 uA).
Calibration (5 to 62 us: OUT rising or not in each decision), sampling, the slow start-up ramp
that carries C_L to 2.4 V, then steady periods with the bandgap awake for 17 us of 50. The short
dips of X to -0.45 V come when C_A is reset with s2 closing (note "X dips to -0.45 V when C_A is
reset at the start of sleep").

## Drawn core (first two cells)

layout/pavsc_core.tcl (`make layout`) draws the capacitor array and the switches with the kit's
Magic generators; `signoff run signoff/pavsc_core.toml` judges each cell alone on its extracted
netlist (capacitance only) at typical, slow_cold and fast_hot. Its verdict: SIGNOFF PASS.

| cell | size | DRC | LVS | extracted wiring | its row | worst |
|---|---|---|---|---|---|---|
| pavsc_caparray: 30 units of 16.3 x 16.3 um (0.40 pF), common centroid, a ring of 28 dummies and 5 inside | 176.4 x 141.1 um | clean | match | 568 fF | C_S(15)/C_A against 2, at most 0.05 % | 0.0018 % (fast_hot) |
| pavsc_switches: s1_k, s4_k, s2, s5, s6, s3 | 27.5 x 10.0 um | clean | match | 19.4 fF | droop of 50 pF held by the cell over 50 us, at most 500 uV | 3 uV (fast_hot) |

The planted fault array_top_plate_open (one unit's top plate off X) is caught by LVS. The array's
map also evens out the top plates' coupling to neighbouring bottom plates between C_S and C_A (note
"The drawn core, first two cells: what failed and how it was fixed", section 5).

![pavsc_caparray: 9 x 7 units; bottom-plate tracks on Metal4 and trunks on Metal3 at the left, X on TopMetal2 at the top](img/pavsc_caparray_layout.png)

![pavsc_switches: PMOS row in its NWell above, NMOS row below, gates out on Metal2 at the top and bottom edges](img/pavsc_switches_layout.png)

(`make layout-png`, KLayout with the kit's layer colours.)

## Not done yet

The OTA's layout (the third cell of the drawn core) and the whole-circuit runs on the extracted cells, the real-number model, the controller's self-checking bench, reset
test and flow, two of the four planted faults, a transistor run of a code change, and the
crossing corners: each is a row of signoff/pending.
