| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| outer loop crossover of the first stage through the SSF and the drawn pass device, at 0.1 mA, bias from a bench mirror | at least 10, at most 20 | 13.531 | kHz | fast_hot | 13.531 | 14.965 | met on the schematic |
