# Sizing inputs with a garbled band table
limits = "signoff/lna.limits.toml"
characterisation = "tests/cases/npn13G2_char.csv"

[band]
low = 1.71e9
high = = 1.98e9
points = 7
