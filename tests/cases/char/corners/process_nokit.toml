include = "tests/cases/char/corners/limits.toml"

[[corner]]
name = "nokit_n40C_1v95"
process = "nokit"
vdd = 1.95
temp = -40
