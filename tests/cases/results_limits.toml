[[spec]]
name = "residual"
figure = "train.residual_nc"
max = 8
unit = "nC"

[[spec]]
name = "slack"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
