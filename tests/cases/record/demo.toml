kind = "analog"
kit = "sky130"

[[spec]]
name = "gm1"
figure = "fc_gm.gm1_ms"
min = 1.1
unit = "mS"
