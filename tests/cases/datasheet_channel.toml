include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["pixel_follower", "cds_core"]
schematic = "build/netlist/{cell}.spice"
bench = "gain_chain"
reason = "analog cells with no logic function"

[[cell]]
name = "cds_core"
layout = "build/layout/cds_core.gds"

[[bench]]
name = "gain_chain"
deck = "tests/cases/datasheet_chain.sp"

[[bench]]
name = "offset"
deck = "tests/cases/datasheet_chain.sp"

[[bench]]
name = "gain_ratio"
deck = "tests/cases/datasheet_chain.sp"

[[bench]]
name = "psrr"
deck = "tests/cases/datasheet_chain.sp"

[[bench]]
name = "noise"
command = "build/venv/bin/python benches/noise.py"
cell = ["pixel_follower", "cds_core"]

[[bench]]
name = "follower"
deck = "tests/cases/datasheet_follower.sp"

[[bench]]
name = "model"
command = "build/venv/bin/python benches/model.py"
cell = ["pixel_follower", "cds_core"]

[[bench]]
name = "sequencer"
command = "build/venv/bin/python benches/sequencer.py"
no_corners = "RTL simulation"

# PROJECT ROWS
[[spec]]
name = "follower_a0_pixel"
figure = "follower.a0_pixel_db"
min = 56
unit = "dB"
about = "pixel follower open-loop gain"

[[spec]]
name = "follower_a0_pixel_slow_hot"
figure = "follower.a0_pixel_db"
min = 56
unit = "dB"
corners = ["slow"]
at = {temp = 105}
reason = "crossing case"
about = "pixel follower open-loop gain, slow and hot"

[[spec]]
name = "startup_cm_slow_hot"
figure = "gain_chain.cm_error_mv"
min = -50
max = 50
unit = "mV"
corners = ["slow"]
at = {temp = 105}
reason = "crossing case"
about = "output common mode against vcm after a supply ramp, slow and hot"
