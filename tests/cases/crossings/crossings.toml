# a made-up crossings configuration for tests/test_crossings.py
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "fast_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "noise_budget"
figure = "comparator_noise.noise_uv_rms"
max = 250
unit = "uV"
