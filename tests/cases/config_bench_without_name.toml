# A configuration whose second bench lost its name; the spec row below must
# not become a bench
include = "signoff/norma_mixer.limits.toml"

[[bench]]
name = "admittance"
deck = "benches/admittance.sp"

[[bench]]
deck = "benches/yneg_enable.sp"
cell = "norma_yneg"

[[spec]]
name = "yneg_off_current"
figure = "yneg_enable.i_off_ua"
