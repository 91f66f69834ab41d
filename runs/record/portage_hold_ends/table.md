| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of each hold-mode common-mode loop at the ends of the supply and temperature ranges, extracted core | at least 60 | 72.696 | deg | ss_cold_low_rc | 72.696 | 110.71 | met on the schematic |
