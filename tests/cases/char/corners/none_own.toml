include = "tests/cases/char/corners/limits.toml"

[[corner]]
name = "tt_027C_1v80"
lib = ["lib/ulox__tt_027C_1v80.lib"]
