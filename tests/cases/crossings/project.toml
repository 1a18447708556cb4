include = "tests/cases/crossings/case.limits.toml"

# a corner of the project beside the locked ones
[[corner]]
name = "c_extra"
process = "ff"
vdd = 1.08
temp = 85

[[cell]]
name = "c_leaf"

[[cell]]
name = "c_drawn"
layout = "build/layout/c_drawn.gds"
