# Test core: its one row on the extracted layout.
kind = "analog"
kit = "sky130"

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

[[spec]]
name = "core_gain_g8"
figure = "gain_cds.error_g8_pct"
cell = "cds_core"
min = -1
max = 1
unit = "%"
about = "drawn CDS-gain core alone, extracted: gain at gain 8 against its capacitor ratio"
