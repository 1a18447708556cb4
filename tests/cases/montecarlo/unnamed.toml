# case.toml without the follower's row, which the document names
# Core current falls over the draws and gain rises: each extreme sits at both ends.
include = "tests/cases/montecarlo/project.toml"

[[spec]]
name = "mc_gain"
figure = "ac.gain_db"
min = 12.0
unit = "dB"
samples = 4

[[spec]]
name = "mc_core_current"
figure = "startup.core_ma"
unit = "mA"
samples = 4
stretch = true

[[spec]]
name = "mc_power"
figure = "startup.power_mw"
max = 2.6
unit = "mW"
samples = 4

[[spec]]
name = "mc_baseline"
figure = "system.vbase_mv"
unit = "mV"
samples = 3
stretch = true

[[spec]]
name = "mc_selftest"
figure = "system.selftest_error_db"
max = 1.5
unit = "dB"
samples = 3

[[spec]]
name = "mc_selftest_signed"
figure = "system.selftest_signed_db"
unit = "dB"
samples = 3
stretch = true

[[spec]]
name = "mc_readchain_headroom"
figure = "system.readchain_headroom_mv"
unit = "mV"
samples = 3
stretch = true
