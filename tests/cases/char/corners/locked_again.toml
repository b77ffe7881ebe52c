include = "tests/cases/char/corners/limits.toml"

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100
lib = ["lib/ulox__ss_100C_1v60.lib"]
