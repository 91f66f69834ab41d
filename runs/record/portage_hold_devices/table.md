| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail V_SD above its V_dsat at the hold operating point | at least 50 | 153.04 | mV | ss_cold | 153.04 | 238.12 | met on the schematic |
| Smallest V_DS - V_dsat of the first-stage devices at the hold operating point | at least 50 | 54.971 | mV | ff_hot | 54.971 | 79.417 | met on the schematic |
