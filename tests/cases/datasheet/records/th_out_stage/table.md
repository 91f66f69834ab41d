| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Miller | 2.5 to 3.7 | 3.5457 | pF | ss_cold | 2.81 | 3.5457 | met |
