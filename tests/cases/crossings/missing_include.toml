include = "tests/cases/crossings/nokit.toml"
