# A configuration whose bench gives its name after its deck, and a table
# between blocks; both benches must be found
include = "signoff/norma_mixer.limits.toml"

[[bench]]
deck = "benches/admittance.sp"
name = "admittance"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "yneg_enable"
deck = "benches/yneg_enable.sp"
