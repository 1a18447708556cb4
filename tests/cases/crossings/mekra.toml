include = "tests/cases/crossings/limits.toml"

# hot and fast, the test's own crossing
[[corner]]
name = "c_fast"
process = "ff"
vdd = 1.32
temp = 85

[[cell]]
name = "c_leaf"

[[cell]]
name = "c_drawn"
layout = "build/layout/c_drawn.gds"
