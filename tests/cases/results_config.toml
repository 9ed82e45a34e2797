include = "tests/cases/results_limits.toml"

[[spec]]
name = "gm"
figure = "gm.gm_ua_per_mv"
min = 1.5
max = 2.5
unit = "uA/mV"
