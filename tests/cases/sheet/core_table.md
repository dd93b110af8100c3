| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| C_S(code 15)/C_A of the drawn array against 2, top-to-bottom-plate coupling only | at most 0.05 | 0.0017897 | % | fast_hot | 0.0014683 | 0.0017897 | met |
| V_REF droop on C_L = 50 pF held by the drawn switches alone over one 50 us sleep, s3 open | at most 500 | 3 | uV | fast_hot | 0 | 3 | met |
| worst phase margin of the OTA's six loops (amplify, refresh, start-up at BOOST; codes 0 and 15) on the extracted cell | at least 60 | 77.627 | deg | fast_hot | 77.627 | 79.564 | met on the schematic |
