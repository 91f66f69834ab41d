| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pm_ends | at least 60 | 23.985 | deg | ff_cold_1v62 | 23.985 | 105.43 | missed |
