| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from the start of a 10 us rail ramp until IBEA and IBCL stay within 5% of their final values, each loaded by its next stage's bias diode and mirror gates | at most 15 | 9.21 | us | slow_cold | 5.91 | 9.21 | met |
