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

[[spec]]
name = "grid_function"
figure = "grid.function"
min = 1
at = {temp = [0, 27], slope = [0.1, 1.0]}
about = "releases and reasserts once at 0 and 27 C on 0.1 and 1 V/ms (1 = yes)"
