include = "tests/cases/options/absent.limits.toml"

[spice]
include = ["signoff/options.spice"]
