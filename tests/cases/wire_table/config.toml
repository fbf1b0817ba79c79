include = "limits.toml"

[[spec]]
name = "speed_stretch"
figure = "osc.fmax_ghz"
min = 6
unit = "GHz"
stretch = true
