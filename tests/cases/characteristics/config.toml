include = "limits.toml"

[[spec]]
name = "adc_gain"
figure = "step.adc_gain"
min = 19.6
max = 20.4
unit = "V/V"
samples = 2
about = "Gain of the |track-end| samples"

[[spec]]
name = "fixture_out"
figure = "noise.op_out_v"
max = 0.2
unit = "V"
about = "Operating point of a fixture"
