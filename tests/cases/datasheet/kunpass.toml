# Made up for tests/test_datasheet.py (the datasheet generator's test): a small configuration
# of the form of signoff/kunpass.toml, with two corners and five rows. Not a sign-off
# configuration of kunpass.
include = "tests/cases/datasheet/kunpass.limits.toml"

[[bench]]
name = "sp"
deck = "benches/sp.sp"

[[bench]]
name = "p1db"
deck = "benches/p1db.sp"
