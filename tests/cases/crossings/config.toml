# Configuration for the crossings table tests, with two crossed corners
include = "tests/cases/crossings/limits.toml"
name = "crossings_test"

[library]
cells = ["temra_array", "temra_lo_driver", "temra_bb_load"]

[[bench]]
name = "conv"
deck = "benches/conv.sp"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "cold"
process = "ff"
vdd = 1.98
temp = -40
