# a reduced configuration of the drawn bias block for the datasheet tests
kind = "analog"

[library]
cells = ["bias"]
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
name = "startup"
figure = "startup.t_settle_us"
max = 100
unit = "us"
cell = "bias"
about = "bias start-up with the drawn bias block: settling of the tail, ifvf and branch currents after a 10 us supply ramp"
