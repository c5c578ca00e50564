kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {slope = 0.1}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = 0
params = {slope = 0.01}

[[spec]]
name = "function"
figure = "ramp.function"
min = 1
about = "releases once at every corner (1 = yes)"

[[spec]]
name = "trimmed_trigger"
figure = "trim.trimmed_v"
min = 0.75
max = 0.85
unit = "V"
at = {temp = 27}
samples = 3
about = "trigger after trim at 27 C"

[[spec]]
name = "trim_step_max"
figure = "trim.step_max_v"
max = 0.05
unit = "V"
corners = ["tt"]
about = "largest step between adjacent codes"

[[spec]]
name = "trigger_sigma"
figure = "ramp.trigger_v"
max = 0.015
unit = "V"
samples = 3
statistic = "sigma"
about = "trigger sigma before trim"

[[spec]]
name = "temp_shift_cold"
figure = "tempco.shift_cold_v"
min = -0.15
max = 0.15
unit = "V"
about = "untrimmed trigger at 0 C minus at 27 C"

[[spec]]
name = "temp_shift_hot"
figure = "tempco.shift_hot_v"
min = -0.15
max = 0.15
unit = "V"
about = "untrimmed trigger at 70 C minus at 27 C"

[[spec]]
name = "hysteresis"
figure = "ramp.hysteresis_v"
min = 0.02
max = 0.06
unit = "V"
about = "rising trigger minus falling release on the corner's ramp"

[[spec]]
name = "temp_shift_hot_stretch"
figure = "tempco.shift_hot_v"
min = -0.08
max = 0.08
unit = "V"
stretch = true
about = "stretch: untrimmed shift to 70 C"

[[spec]]
name = "supply_current"
figure = "current.peak_na"
max = 20
unit = "nA"
corners = ["tt"]
about = "DC current"

[[spec]]
name = "model_trigger"
figure = "model.error_v"
max = 0.01
unit = "V"
about = "model against transistors"
