include = "signoff/nemra_sar.limits.toml"
name = "comp_noise_double_cf"

# The comparator from the schematic netlist, or from one of the copies that
# tests/comp_noise.test writes (C1 and C2 repeated, or an offset planted on
# the gate of M1), chosen by -D comparator=...
[vars]
comparator = "build/spice/comparator.spice"

[library]
cells = ["bootstrap_switch", "cdac_array", "cdac_switch", "comparator", "skew_cell"]
schematic = "build/spice/{cell}.spice"

[[cell]]
name = "comparator"
schematic = "$comparator"

[[bench]]
name = "comp_noise"
deck = "benches/comp_noise.sp"
post = "tclsh scripts/comp_noise.tcl"
