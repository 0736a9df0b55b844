# a reduced configuration of the drawn ota for the datasheet tests
kind = "analog"

[library]
cells = ["ota"]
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
name = "ota_dc_gain"
figure = "ota_ol.dc_gain_db"
min = 85
unit = "dB"
cell = "ota"
about = "drawn OTA's open-loop DC gain, lowest over the output swing of vref plus or minus 0.12 V"
