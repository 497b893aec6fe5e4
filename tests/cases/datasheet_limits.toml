# Test channel: corners and rows of each kind that the datasheet prints.
kind = "models"
kit = "sky130"

[models]
no_liberty = "rows judge the benches below"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 105
res = "low"
cap = "low"

# ROWS
[[spec]]
name = "gain_chain_g1"
figure = "gain_chain.error_g1_pct"
min = -3
max = 3
unit = "%"
about = "gain from pixel node to output against 1"

[[spec]]
name = "gain_chain_g8"
figure = "gain_chain.error_g8_pct"
min = -3
max = 3
unit = "%"
about = "gain from pixel node to output against 8"

[[spec]]
name = "noise_g8"
figure = "noise.noise_uv"
max = 300
unit = "uV rms"
about = "readout noise at gain 8 referred to the pixel node"

[[spec]]
name = "offset_g8"
figure = "offset.offset_mv"
min = -2
max = 2
unit = "mV"
samples = 24
statistic = "3sigma"
corners = ["tt", "slow", "fast"]
about = "residual offset at gain 8: mean and 3 sigma"

[[spec]]
name = "gain_ratio_sigma"
figure = "gain_ratio.ratio_g8_g1"
max = 0.003
samples = 24
statistic = "sigma/mean"
corners = ["tt", "slow", "fast"]
about = "sigma of the gain-8 to gain-1 ratio under mismatch, as a fraction of its mean"

[[spec]]
name = "model_agreement"
figure = "model.gain_g8_delta_pp"
min = -0.2
max = 0.2
unit = "pp"
about = "model against transistors on gain error at gain 8"

[[spec]]
name = "logic_failures"
figure = "sequencer.failures"
max = 0
about = "self-checking sequencer bench | reference model"
corners = ["tt"]
reason = "RTL simulation has no analog corner"

[[spec]]
name = "flow_hold_slack"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
about = "worst hold slack with a 5% derate"
corners = ["tt"]
reason = "the flow script times its own library corners"

# STRETCH
[[spec]]
name = "noise_g8_stretch"
figure = "noise.noise_uv"
max = 200
unit = "uV rms"
stretch = true
about = "readout noise at gain 8, stretch"

[[spec]]
name = "psrr_stretch"
figure = "psrr.psrr_db"
min = 50
unit = "dB"
stretch = true
about = "differential supply rejection at 100 kHz"
