# A project configuration in the shape of signoff/mekra.toml: an include, a bench and a row of its own.
include = "limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "gain_margin"
figure = "ac.gain_db"
min = 13.0
unit = "dB"
about = "gain with a margin"
