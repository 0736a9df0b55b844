# a reduced configuration of the drawn follower for the datasheet tests
kind = "analog"

[library]
cells = ["fvf"]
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
name = "pm_fvf"
figure = "pm_fvf.pm_deg"
min = 60
unit = "deg"
cell = "fvf"
about = "phase margin of the drawn follower's local loop, broken at the m2 gate, into the 2 pF sampling capacitor"
