# Rows for the crossings table tests, in the form of the element's limits file
kind = "models"
kit = "sky130"

[models]
no_liberty = "test rows"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "conv_gain"
figure = "conv.gain_db"
min = 8
unit = "dB"

[[spec]]
name = "power"
figure = "conv.power_mw"   # held at tt alone
max = 30
unit = "mW"
corners = ["tt"]
reason = "power is set at typical only"

[[spec]]
name = "gain_mismatch"
figure = "conv.gain_db"
min = 8
unit = "dB"
samples = 10

[[spec]]
name = "s11"
figure = "s11.s11_db"
max = -7
unit = "dB"
at = {f_rf = [1.0e9, 1.5e9]}

[[spec]]
name = "stability"
figure = "stability.phase_margin_deg"
min = 45
unit = "deg"
