| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| local loop of the SSF with the drawn pass device, broken at M1's drain, worst of 0.1, 1 and 10 mA over every 0 dB crossing | at least 45 | 96.946 | deg | fast_hot | 96.946 | 104.04 | met on the schematic |
