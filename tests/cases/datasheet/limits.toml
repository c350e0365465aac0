# Rows of a made-up amplifier for the datasheet tests
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 105

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "dc_gain"
about = "Differential DC gain"
figure = "loop_dm.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "power"
about = "Supply power at 1.2 V"
figure = "power.power_mw"
max = 1.0
unit = "mW"
corners = ["tt"]
