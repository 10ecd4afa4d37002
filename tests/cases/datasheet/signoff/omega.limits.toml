kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "range_high"
figure = "ring.f_high_mhz"
min = 800
unit = "MHz"
about = "Fastest band at the high threshold (transistors, ring bench)"

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 1
max = 2
unit = "MHz"
about = "Tracking loop bandwidth with injection off (model)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "power is stated at the typical corner"
about = "VDD power of the whole IP at 800 MHz (transistor loop run)"
