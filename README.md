# pavsc

pavsc is a duty-cycled switched-capacitor programmable voltage reference for IHP SG13G2. It holds
one of 16 levels, V_REF = 0.6 V + 0.12 V x code (0.6 to 2.4 V), on a 50 pF on-chip capacitor C_L.
It runs from a 3.0 to 3.6 V supply over -40 to 105 C. It draws 4.8 uA on average at 3.3 V and
27 C, and 3.6 uA cold at 3.0 V, but 6.4 uA at 105 C and 3.6 V, where its biases, which are PTAT,
run about 1.4 times as high (the datasheet gives the current by phase at each corner). A Brokaw
bandgap is sampled by a buffer onto a binary capacitor array C_S. A PMOS-input folded-cascode OTA
moves that charge onto C_A, so V_REF = (C_S/C_A) x V_BG, and a hold switch refreshes C_L every
50 us. Each enable first trims the OTA's offset by a binary search, which a SystemVerilog controller
runs.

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

## Results

The table gives the specification's rows as the clean-clone sign-off of commit 70bdc77 printed
them (`bash .ci/run` with an empty HOME, 49.8 minutes on 8 cores), with the worst figure over the
corners typical, slow_cold and fast_hot and over the fixed-seed mismatch samples. All three
configurations ended SIGNOFF PASS. The two stretch rows are goals beyond the limits and gate
nothing; the noise stretch is met. Every other row, the drawn cells' own rows and those of the cold
crossing are in the datasheet (doc/datasheet.md, section 4).

<!-- specification rows of signoff/pavsc.toml: written by pavsc.sheet from the sign-off run's spec/table.md -->
| Row | Limit | Worst | Where | Simulated |
|---|---|---|---|---|
| V_REF at code 15, settled, within 1% of 2.400 V (whole circuit, transistors) | at least 2.376, at most 2.424 V | 2.4112 V | typical | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| V_REF at code 15, settled, within half a 120 mV step of 2.400 V at every corner | at least 2.34, at most 2.46 V | 2.4153 V | slow_cold | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| \|V_REF - 2.0*V_BG\| at code 15, after offset calibration | at most 12 mV | 2.5497 mV | fast_hot | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| \|V_REF - 0.5*V_BG\| at code 0, after offset calibration | at most 12 mV | 1.2117 mV | fast_hot | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same at code 15, every sample of a fixed-seed mismatch run | at most 12 mV | 4.973 mV | typical sample 7 | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| the same at code 0, every sample of a fixed-seed mismatch run | at most 12 mV | 1.5229 mV | typical sample 1 | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| from enable to V_REF within 12 mV of its final value, code 15 | at most 150 us | 131.95 us | slow_cold | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| from enable to V_REF within 12 mV of its final value, code 0 | at most 150 us | 122.85 us | slow_cold | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| output noise at code 15, rms, estimated from .noise plus kT/C | at most 400 uV | 195.5 uV | fast_hot | OTA, bias, ramp sink and array extracted; bandgap and buffer schematic (.noise plus kT/C), weighted by the hold measured on the whole circuit |
| output noise at code 15, stretch | at most 250 uV, stretch | 195.5 uV | fast_hot | OTA, bias, ramp sink and array extracted; bandgap and buffer schematic (.noise plus kT/C), weighted by the hold measured on the whole circuit |
| V_REF droop over one 50 us refresh period at code 15 | at most 500 uV | 3 uV | fast_hot | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| V_REF at code 15, box method over -40 to 105 C, at each process corner | at most 60 ppm/C | 39.37 ppm/C | slow_cold | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| V_REF drift at code 15, stretch | at most 30 ppm/C, stretch | 39.37 ppm/C, missed on the schematic (stretch) | slow_cold | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| average current from the analog supply over a steady refresh period, logic excluded | at most 5 uA | 4.7698 uA | typical | whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and level shifters schematic; controller RTL |
| phase margin of the bandgap's amplifier loop | at least 60 deg | 83.739 deg | fast_hot | bandgap schematic |
| phase margin of the unity-gain buffer driving C_S (worst of codes 0 and 15) | at least 60 deg | 86.208 deg | fast_hot | bandgap and buffer schematic |
| phase margin of the OTA in amplify and refresh (worst of codes 0 and 15, with and without C_L) | at least 60 deg | 77.66 deg | fast_hot | OTA, bias and ramp sink, extracted |
| from the bandgap's enable, from fully discharged nodes, to V_BG within 0.5 mV of its final value | at most 20 us | 4.8555 us | slow_cold | bandgap and buffer schematic |
| from the OTA bias's enable to its current within 1% of final | at most 5 us | 2.4617 us | slow_cold | OTA, bias and ramp sink extracted; ramp reference schematic |
| \|settled V_REF at code 15, model - transistors\|, parameters from block benches at the same corner | at most 2 mV | 1.5137 mV | slow_cold | the model, from block benches, against one whole-circuit run |
| failed checks of the controller's self-checking bench around the model | at most 0 | 0 | typical | controller RTL around the model (Icarus) |
| outputs unknown after reset in Icarus | at most 0 | 0 | typical | controller RTL (Icarus) |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 ns | 498.74 ns | typical | the controller routed by the stock flow (OpenSTA, router, kit DRC) |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 ns | 0.1068 ns | typical | the controller routed by the stock flow (OpenSTA, router, kit DRC) |
| violations left by the router and the kit's DRC on the routed controller | at most 0 | 0 | typical | the controller routed by the stock flow (OpenSTA, router, kit DRC) |
<!-- end of specification rows of signoff/pavsc.toml -->

## Use

The sign-off command `signoff` is a tool the project needs, beside ngspice 45 with d_cosim, xschem,
Magic, Icarus Verilog, Python 3 with numpy, scipy and pytest, OpenROAD, Yosys, OpenSTA (`sta`),
KLayout, OpenROAD-flow-scripts at `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. Only the
last line SIGNOFF PASS of `signoff run` is signed off. SIGNOFF OPEN means that every failure stands
in signoff/pending. `bash .ci/run` installs what it can and checks for the rest.

The whole circuit at typical, code 15, prints V_REF:

    make vref

The tests run the measurement tests, then the whole sign-off of the drawn core, of the IP and of
the IP at the cold crossing of fast MOS and slow passives. CI runs this command:

    make test

The datasheet (doc/datasheet.md) lists the other targets, the pins, the sequence and the benches.
