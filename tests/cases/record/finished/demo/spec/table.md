| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gm1 | at least 1.1 | 1.2466 | mS | ff_hot | 1.2466 | 1.3806 | met |
