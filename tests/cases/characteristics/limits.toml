kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 105

[[spec]]
name = "gain"
figure = "step.gain"
min = 19.6
max = 20.4
unit = "V/V"
samples = 2
about = "Gain, 20 V/V within 2%"

[[spec]]
name = "offset"
figure = "offset.vos_uv"
max = 50
unit = "uV"
samples = 2
about = "Residual input offset"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "Phase margin"

[[spec]]
name = "supply_current"
figure = "step.idd_ua"
max = 450
unit = "uA"
corners = ["tt"]
about = "Supply current"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "Mismatches of the logic bench"
