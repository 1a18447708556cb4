# Test case for crossings/report.py: two corners and three rows.
[[corner]]
name = "c_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "c_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12.0

[[spec]]
name = "power"
figure = "startup.power_mw"
max = 2.6
corners = ["c_cold"]

[[spec]]
name = "selftest"
figure = "system.selftest_error_db"
max = 1.5
