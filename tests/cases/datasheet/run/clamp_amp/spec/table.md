| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clamp_amp_phase_margin | at least 0 | 80.8 | deg | tt | 80.8 | 80.8 | met on the schematic |
