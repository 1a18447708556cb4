include = "tests/cases/crossings/limits.toml"
