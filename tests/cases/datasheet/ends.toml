kind = "models"
kit = "sky130"

[models]
no_liberty = "a configuration with corners of its own, for the datasheet's tests"

[library]
cells = ["th_fc_stage"]
schematic = "spice/{cell}.spice"
bench = "loop_cm"
reason = "test case"

[[cell]]
name = "th_fc_stage"
layout = "build/gds/th_fc_stage.gds"
parasitics = "c"

[[corner]]
name = "ff_cold_1v62"
process = "ff"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "tt_hot_1v98"
process = "tt"
vdd = 1.98
temp = 85

[[bench]]
name = "loop_cm"
deck = "benches/loop_cm.spice"

[[spec]]
name = "pm_ends"
figure = "loop_cm.pm_deg"
min = 60
unit = "deg"
