include = "tests/cases/corners/limits.toml"

[[spec]]
name = "miller_cap"
figure = "out_cc.cc_pf"
min = 2.5
max = 3.7
unit = "pF"
