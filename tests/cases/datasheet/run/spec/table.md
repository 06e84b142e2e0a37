| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output level, 3.0 and 3.6 V input | at least 1.16, at most 1.24 | 1.17 | V | ss_cold iload=1e-05 vin=3.0 sample 2 | 1.17 | 1.23 | met on the schematic |
| Model against the transistors | at most 20 |  | % |  |  |  | not measured |
| Swing at the tap | at most 50 | 61.5 | mV | ff_hot | 12.25 | 61.5 | missed on the schematic (stretch) |
