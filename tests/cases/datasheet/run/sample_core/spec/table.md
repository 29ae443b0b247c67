| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold_offset_core | at least 0 | -0.97 | mV | tt | -0.97 | -0.97 | met on the schematic |
