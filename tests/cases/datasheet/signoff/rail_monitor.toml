include = "signoff/case_limits.toml"

[library]
cells = ["detector_core", "output_buffer"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "detector_core"
layout = "build/gds/detector_core.gds"

[[spec]]
name = "lag_rise"
figure = "lag.rise_v"
min = -0.01
max = 0.01
unit = "V"
about = "rising lag"
