include = "tests/cases/crossings/project.toml"

# hot and fast, the test's own crossing
[[corner]]
name = "c_fast"
process = "ff"
vdd = 1.32
temp = 85
