include = "signoff/nemra_sar.limits.toml"
name = "boot_thd_sources"

[vars]
netlists = "build/spice"
benches = "benches"

[library]
cells = ["bootstrap_switch", "cdac_array", "cdac_switch", "comparator", "skew_cell"]
schematic = "$netlists/{cell}.spice"

[[bench]]
name = "boot_thd"
deck = "$benches/boot_thd.sp"
