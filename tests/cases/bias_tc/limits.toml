[[corner]]
name = "tt"

[[spec]]
name = "ratio"
figure = "bias.ratio_pct"
min = -2
max = 2   # a comment after the bound

[[spec]]
name = "wake_cold"
figure = "bias.wake_v"
max = 1.0
corners = ["ss_cold"]

[[spec]]
name = "wake_cold_again"
figure = "bias.wake_v"
max = 0.9
corners = ["ss_cold", "ff_hot"]

[[spec]]
name = "wake_tt"
figure = "bias.wake_v"
max = 0.95
corners = ["tt"]
