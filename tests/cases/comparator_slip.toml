include = "signoff/nemra_sar.limits.toml"
name = "comparator_slip"

[vars]
netlists = "build/spice"
benches = "benches"

[library]
cells = ["bootstrap_switch", "cdac_array", "cdac_switch", "comparator", "skew_cell"]
schematic = "$netlists/{cell}.spice"

[[bench]]
name = "comp_delay"
deck = "$benches/comp_delay.sp"

[[bench]]
name = "comp_offset"
deck = "$benches/comp_offset.sp"
