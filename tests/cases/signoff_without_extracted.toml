# Test case: sign-off configuration that simulates Magic's own netlist
include = "signoff/pierce_xo.limits.toml"

[library]
cells = ["pierce_core", "load_caps", "ptat_bias", "quiet_bias", "pierce_xo"]
layout = "build/layout/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "nr"
deck = "benches/nr.sp"
cell = "pierce_xo"
