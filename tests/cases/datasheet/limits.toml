# Limits of the datasheet test configuration

kind = "models"
kit = "asap7"

[[spec]]
name = "speed"
figure = "osc.fmax_ghz"
min = 5.0
unit = "GHz"
about = "highest frequency (schematic)"

[[spec]]
name = "spur"
figure = "spur.spur_dbc"
max = -32
unit = "dBc"
about = "reference spur (schematic)"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 5
unit = "ps"
corners = ["ss"]
reason = "binds at the slow corner"
about = "integrated jitter (model)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 30
unit = "mW"
corners = ["tt"]
reason = "binds at the typical corner"
about = "supply power (schematic and synthesised logic)"

[[spec]]
name = "slack"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "worst setup slack (layout)"
