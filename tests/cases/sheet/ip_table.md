| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|V_REF - 2.0*V_BG\| at code 15, after offset calibration | at most 12 | 4.6247 | mV | slow_cold | 0.66229 | 4.6247 | met on the schematic |
| output noise at code 15, stretch | at most 250 | 388.8 | uV | fast_hot | 280.5 | 388.8 | missed on the schematic (stretch) |
| highest selected bottom plate when its s4 closes, code 15 | at most 10 | 9.5704 | mV | slow_cold | 0.077646 | 9.5704 | met on the schematic |
