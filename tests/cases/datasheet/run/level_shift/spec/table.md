| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| width of a 20 ns pulse at OUTB and OUT against its width at IN, driven through sg13g2_buf_2 and loaded by the sampling switches' gates | at most 5 | 2.41 | % | fast_hot | 1.92 | 2.41 | met |
