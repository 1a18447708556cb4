# Rows in the shape of signoff/mekra.limits.toml, for the datasheet generator's tests.
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12.0
unit = "dB"
about = "gain"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 5.0
unit = "dB"
about = "noise figure"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 12.0
unit = "dB"
about = "gain across the samples"
samples = 10

[[spec]]
name = "noise_figure_typical"
figure = "noise.nf_db"
max = 4.0
unit = "dB"
about = "noise figure at typical"
corners = ["tt"]
stretch = true

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "model gain agreement"
