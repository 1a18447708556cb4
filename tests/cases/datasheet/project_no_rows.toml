# A project configuration with no row of its own.
include = "limits.toml"
