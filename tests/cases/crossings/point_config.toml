# Configuration for the crossings table tests with a row at its own point
include = "tests/cases/crossings/config.toml"
name = "crossings_point_test"

[[spec]]
name = "gain_low_supply"
figure = "conv.gain_db"
min = 8
unit = "dB"
corners = ["hot"]
at = {vdd = 1.62}
