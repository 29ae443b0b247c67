| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| regulation loop of the drawn amplifier and the drawn pass device, bias from a bench mirror, worst of 0.1 and 10 mA over every 0 dB crossing | at least 45 | 85.28 | deg | fast_hot | 85.28 | 86.95 | met |
