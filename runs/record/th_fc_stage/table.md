| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transconductance of the extracted first stage, o1 held at 0.76 V, inputs on vcmi | at least 1.1 | 1.369 | mS | ff_hot | 1.369 | 1.7414 | met |
