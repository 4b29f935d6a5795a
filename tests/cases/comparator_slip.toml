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

[[bench]]
name = "cdac_settle"
deck = "$benches/cdac_settle.sp"

[[bench]]
name = "tracking"
deck = "$benches/tracking.sp"

[[bench]]
name = "boot_ron"
deck = "$benches/boot_ron.sp"

[[bench]]
name = "boot_stress"
deck = "$benches/boot_stress.sp"

[[bench]]
name = "power_up"
deck = "$benches/power_up.sp"
minutes = 10
