kind = "models"
kit = "sky130"

[[spec]]
name = "settling"
figure = "step.ts_ns"
max = 40
unit = "ns"

[[spec]]
name = "phase_margin_cm"
figure = "loop_cm.pm_deg"
min = 60
unit = "deg"
