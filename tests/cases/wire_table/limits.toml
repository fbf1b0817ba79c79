# Limits of the wire-table tests
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[spec]]
name = "speed"
figure = "osc.fmax_ghz"
min = 5
unit = "GHz"

[[spec]]
name = "spur"
figure = "spur.spur_dbc"
max = -32
unit = "dBc"

[[spec]]
name = "step"
figure = "tdc.lsb_ps"
min = 16
max = 24
unit = "ps"

[[spec]]
name = "step_cold"
figure = "tdc.lsb_ps"
min = 16
max = 24
unit = "ps"
corners = ["ss"]
at = {temp = -40}
