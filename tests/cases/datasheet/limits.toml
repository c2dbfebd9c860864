kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "blocks.gain_db"
min = 10
unit = "dB"
about = "Gain of the test block (model)"

[[spec]]
name = "noise"
figure = "blocks.noise_mv"
max = 5
unit = "mV"
about = "Noise of the test block (transistors)"

[[spec]]
name = "window"
figure = "loop.window_v"
min = 1
max = 3
unit = "V"
about = "Window of the test loop"

[[spec]]
name = "cycle"
figure = "mash.cycle"
min = 4096
max = 4096
corners = ["tt"]
reason = "exact arithmetic"
about = "Cycle of the test word"

[[spec]]
name = "mismatch"
figure = "pump.mismatch_pct"
max = 3
unit = "%"
samples = 3
about = "Mismatch in three samples"

[[spec]]
name = "spur"
figure = "blocks.spur_dbc"
max = -40
unit = "dBc"
stretch = true
about = "Spur of the test block (model)"

[[spec]]
name = "power_logic"
figure = "flow.logic_power_mw"
max = 14
unit = "mW"
corners = ["tt"]
reason = "the flow's typical corner"
about = "Logic power reported by the flow"

[[spec]]
name = "power_analog"
figure = "loop.power_analog_mw"
max = 14
unit = "mW"
corners = ["tt"]
reason = "typical corner"
about = "Analog power of the test loop"

[[goal]]
figure = "power_total_mw"
value = "spec.power_analog + spec.power_logic"
max = 14
