include = "tests/cases/char/corners/limits.toml"

corner = ["ff_n40C_1v95"]
