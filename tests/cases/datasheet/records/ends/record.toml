# Written by make record from the signoff run in build/signoff; values.csv and table.md are that run's
config = "tests/cases/datasheet/ends.toml"
commit = "0a1b2c3000000000000000000000000000000000"
dirty = false
date = "2026-12-26T09:00:00+00:00"
verdict = "FAIL"
verdict_line = "SIGNOFF FAIL ends: 1 failed"

[figures]
"spec.pm_ends" = 23.9851
