# a reduced configuration of the drawn detector for the datasheet tests
kind = "analog"

[library]
cells = ["detector"]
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
name = "window"
figure = "window.window_margin_mv"
min = 0
unit = "mV"
cell = "detector"
about = "drawn detector's least distance of a window edge inside the band from the largest in-range output to the follower's clip, or of a release beyond the allowed offset, without mismatch samples"
