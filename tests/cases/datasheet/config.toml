# Project rows of a made-up amplifier for the datasheet tests
[[spec]]
name = "trim_residual"
about = "Input offset left after the trim search"
figure = "trim.residual_mv"
max = 1
unit = "mV"
samples = 3
corners = ["tt"]

[[spec]]
name = "cm_sigma"
about = "Spread of the output common-mode error"
figure = "closed_loop.cm_zero_mv"
max = 3
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["ss_hot"]
