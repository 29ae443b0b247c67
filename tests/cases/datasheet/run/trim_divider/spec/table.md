| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest step of the drawn divider between adjacent codes at a 1.350 V reference, with the heads that the extraction keeps | at most 2 | 1.9655 | mV | fast_hot | 1.9630 | 1.9655 | met |
