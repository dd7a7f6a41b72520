include = "signoff/ccii.limits.toml"

[library]
cells = ["ccii"]
schematic = "circuits/ccii.spice"
layout = "build/layout/ccii.gds"

[spice]
include = ["circuits/bias.spice"]

# The .dc sweep that the staircase in benches/track.spice replaces, kept to compare the two.
[[bench]]
name = "track"
deck = "tests/cases/track_dc.spice"
post = "python3 benches/measure.py track"
as_printed = ["track_err_mv"]
minutes = 20
