include = "tests/cases/corners/limits.toml"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 1.5
samples = 30
statistic = "sigma"
