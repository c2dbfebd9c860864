include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "sapsyn_vco"
layout = "build/layout/sapsyn_vco.gds"

[[bench]]
name = "blocks"
command = "true"
cell = ["sapsyn_cp", "sapsyn_vco"]

[[bench]]
name = "pump"
deck = "benches/pump.spice"
cell = ["sapsyn_cp"]

[[bench]]
name = "mash"
command = "true"
no_corners = "exact arithmetic"

[[spec]]
name = "drift"
figure = "drift.vctrl_v"
min = 0.35
unit = "V"
cell = "sapsyn_vco"
about = "Lowest control voltage (transistors)"
