| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail V_SD above its V_dsat at the hold operating point | at least 50 | 111.84 | mV | ff_hot | 111.84 | 141.01 | met on the schematic |
| Smallest V_DS - V_dsat of the first-stage devices at the hold operating point | at least 50 | 70.989 | mV | ss_cold | 70.989 | 117.77 | met on the schematic |
