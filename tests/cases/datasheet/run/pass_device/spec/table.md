| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VIN to VOUT pin at 12 mA with PG at 0.5 V, straps included: the block's budget at slow_cold | at most 420 | 270.73 | mV | slow_cold | 78.999 | 270.73 | met |
