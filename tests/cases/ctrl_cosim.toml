# Logic co-simulation check, run by tests/test_ctrl_cosim.py
include = "signoff/sar10.limits.toml"
name = "ctrl_cosim"

[library]
cells = ["sar10_comparator"]
schematic = "spice/{cell}.spice"

[spice]
options = "method=gear reltol=1e-4 rshunt=1e15 num_threads=1"

[[bench]]
name = "ctrl_cosim_check"
deck = "bench/ctrl_cosim_check.spice"
