include = "signoff/omega.limits.toml"

[library]
cells = ["bias", "ring_core", "charge_pump"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "ring_core"
schematic = "circuits/ring_core.spice"
layout = "build/layout/ring_core.gds"

[[bench]]
name = "ring"
command = "python3 -m benches.ring"
cell = ["bias", "ring_core"]

[[bench]]
name = "core"
command = "python3 -m benches.core"
cell = "ring_core"

[[bench]]
name = "pump"
deck = "benches/pump.sp"

[[bench]]
name = "loop"
command = "python3 -m benches.loop"
cell = ["bias", "ring_core", "charge_pump"]

[[spec]]
name = "drawn_range"
figure = "core.f_high_mhz"
min = 800
unit = "MHz"
about = "Fastest band of the drawn ring core (extracted layout, core bench)"

[[spec]]
name = "pump_leakage"
figure = "pump.leakage_na"
max = 3.5
at = {freq = 560e6}
unit = "nA"
about = "Charge into vctrl with the pump disabled (transistors, pump bench)"

[[spec]]
name = "jitter_estimate"
figure = "loop.rj_ps"
max = 8
unit = "ps"
corners = ["tt"]
reason = "jitter is stated at the typical corner"
about = "Integrated random jitter, an estimate from ISF and device noise (model)"
