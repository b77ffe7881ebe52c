include = "tests/cases/char/corners/limits.toml"

[[corner]]
name = "ff_n40C_1v95"
lib = ["lib/ulox__ff_n40C_1v95.lib"]
