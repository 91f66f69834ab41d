| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Capacitance from o1 to the output of each side, extracted output stage, outputs held | at least 2.5, at most 3.7 | 3.5768 | pF | ss_cold | 2.8435 | 3.5768 | met |
