# Written by make record from the signoff run in build/signoff; values.csv and table.md are that run's
config = "signoff/th_out_stage.toml"
commit = "06fae37000000000000000000000000000000000"
dirty = false
date = "2026-12-25T10:31:51+00:00"
verdict = "PASS"
verdict_line = "SIGNOFF PASS th_out_stage: 5 passed; not applicable: lef, rebuilt, goals, faults"

[figures]
"th_out_stage.area_um2" = 5546.8
"th_out_stage.wiring_fF" = 446.1
"spec.miller_cap" = 3.54571
