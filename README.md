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

From signoff's spec/table.md of the whole sign-off run (`make test`) by `bash .ci/run` on a clean
clone of commit b68c555, 2026-12-23, 47.9 minutes on 8 cores (the commits after it change
documents, one comment of the controller, the Makefile's plots target, and move three
computations of the post scripts into shared helpers, checked by the tests and one typical run,
and let the top benches' millivolt figures stand as printed; later ones draw the bias and the
ramp sink, judged alone in the drawn core's run, datasheet section 6, and not yet run in the whole
circuit): the specification's locked rows.
In that run the whole-circuit rows ran the drawn OTA, capacitor array and switches from their
extracted layouts and every other block as its schematic; the block rows of the bandgap and buffer are schematic
(doc/datasheet.md, section 4, has every row and which netlist each bench simulates). The verdict
of that run is SIGNOFF OPEN pavsc: every row that misses or is not built yet
stands in signoff/pending with its reason; nothing here is signed off.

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

## Use

The project needs these tools on PATH: `signoff` (the sign-off command; only its last line
`SIGNOFF PASS` is signed off, `SIGNOFF OPEN` means every failure is on `signoff/pending`), ngspice
45 with d_cosim, xschem, Magic (the drawn cells), Icarus Verilog, Python 3 with numpy, scipy and
pytest, and the IHP SG13G2 kit under `$PDK_ROOT`; `make layout-png` also needs KLayout's Python
module (`$PYTHON_EXE`), and `make plots` matplotlib. The controller's flow needs OpenROAD, Yosys,
OpenSTA (`sta`), KLayout and OpenROAD-flow-scripts at `$FLOW_HOME`.

Judge the drawn cells alone (DRC, LVS, extraction, the rows of the array, the switches and the
OTA, the planted layout fault; about three and a half minutes on two cores):

    make netlists layout && signoff run signoff/pavsc_core.toml

Run the whole circuit at typical, code 15, and print V_REF (the main job):

    make vref

Run the tests (the measurement tests, then the whole sign-off; this is what CI runs):

    make test

Run the real-number model of the analog part around the controller (ideal parameters unless given;
prints each refresh read, the trim found and the settled V_REF), and the controller's self-checking
bench around it (prints each failed check and `failures = N`):

    make model-run CODE=15 ARGS='+vbg=1.19 +vos=-2e-3'
    make ctrl-bench

Run each block's shortest bench at the crossed corners (slow and cold at 3.6 V, fast and hot at
3.0 V, passives against MOS; outside CI, under two minutes on two cores; results in
doc/notes/crossings.md):

    make crossings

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
