include = "tests/cases/options/chain.limits.toml"

[library]
cells = ["stand_in"]
