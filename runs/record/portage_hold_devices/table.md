| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail V_SD above its V_dsat at the hold operating point | at least 50 | 109.14 | mV | ss_cold | 109.14 | 134.32 | met on the schematic |
| Smallest V_DS - V_dsat of the first-stage devices at the hold operating point | at least 50 | 68.061 | mV | ss_cold | 68.061 | 116.37 | met on the schematic |
