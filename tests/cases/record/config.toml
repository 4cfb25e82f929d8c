# Sweep record test configuration

include = "tests/cases/record/limits.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.5
temp = -20
