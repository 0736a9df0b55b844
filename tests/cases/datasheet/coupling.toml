# a reduced configuration of the drawn coupling network for the datasheet tests
kind = "analog"

[library]
cells = ["coupling"]
layout = "build/layout/{cell}.mag"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 39.5
max = 40.5
unit = "dB"
cell = "coupling"
about = "macro's gain at 100 Hz with the drawn coupling network"
