| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pass current allowed with VOUT held at 0 V and the clamp engaged, a kit PMOS of the pass device's size standing in for it and a 16 uA sink for the error amplifier on PG | 15 to 60 | 35.3 | mA | fast_hot | 32.3 | 35.3 | met |
