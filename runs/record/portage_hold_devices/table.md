| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail V_SD above its V_dsat at the hold operating point | at least 50 | 104.56 | mV | ff_hot | 104.56 | 135.47 | met on the schematic |
| Smallest V_DS - V_dsat of the first-stage devices at the hold operating point | at least 50 | 53.04 | mV | ss_cold | 53.04 | 79.53 | met on the schematic |
