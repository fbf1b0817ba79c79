include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "step"
figure = "tdc.lsb_ps"
min = 16
max = 24
unit = "ps"
about = "TDC step over two settings (schematic)"

[[spec]]
name = "step_cold"
figure = "tdc.lsb_ps"
min = 16
max = 24
unit = "ps"
corners = ["ss"]
at = {temp = -40}
reason = "the slow and cold crossing"
about = "TDC step cold"

[[spec]]
name = "ripple"
figure = "spur.ripple_mv"
max = 1
unit = "mV"
about = "control ripple (schematic)"
