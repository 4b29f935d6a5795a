include = "signoff/nemra_sar.toml"
name = "comp_noise_ktc"

[[bench]]
name = "comp_noise_ktc"
deck = "tests/cases/comp_noise_ktc.sp"
