kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { res_scale = 1.0, cap_scale = 1.0 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100
params = { res_scale = 1.15, cap_scale = 1.15 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = { res_scale = 0.85, cap_scale = 0.85 }

[[spec]]
name = "static_skew"
figure = "loop.static_skew_ps"
max = 8
unit = "ps"

[[spec]]
name = "loop_gain"
figure = "loop.loop_gain"
min = 0.2
max = 0.4
unit = ""

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 0.8
corners = ["tt"]
reason = "given at typical"
unit = "mW"

[[spec]]
name = "tree_power"
figure = "loop.tree_power_mw"
stretch = true
corners = ["tt"]
reason = "reported apart"
unit = "mW"

[[spec]]
name = "sensor_offset"
figure = "sensor.offset_ps"
max = 12
unit = "ps"

[[spec]]
name = "relock"
figure = "model.relock_ns"
max = 40
unit = "ns"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 0.4
stretch = true
corners = ["ss"]
reason = "given at the slow corner"
unit = "ps rms"
