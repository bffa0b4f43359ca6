# A row without its name
[[spec]]
figure = "conv.gain_db"
min = 8
