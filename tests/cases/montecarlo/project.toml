# Stand-in for signoff/mekra.toml: one drawn cell, one schematic cell
[[cell]]
name = "lna_rf"
layout = "build/layout/lna_rf.gds"
extracted = "build/extracted/lna_rf_folded.spice"

[[cell]]
name = "lna_det"
bench = "system"
