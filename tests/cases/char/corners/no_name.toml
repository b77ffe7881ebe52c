include = "tests/cases/char/corners/limits.toml"

[[corner]]
process = "ff"
vdd = 1.95
temp = -40
