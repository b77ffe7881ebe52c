include = "tests/cases/char/corners/limits.toml"

[[corner]]
name = "tt_027C_1v80"
lib = ["lib/ulox__tt_027C_1v80.lib"]

[[corner]]
name = "ss_100C_1v60"
lib = ["lib/ulox__ss_100C_1v60.lib"]

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = -40
lib = ["lib/ulox__ff_n40C_1v95.lib"]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/ulox__tt_025C_1v80.lib"]
