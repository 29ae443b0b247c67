| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| function | at least 0 | 1.03 | mV | tt | 1.03 | 1.03 | met on the schematic |
