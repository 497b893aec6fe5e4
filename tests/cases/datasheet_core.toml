include = "tests/cases/datasheet_core_limits.toml"

[library]
cells = ["cds_core"]
layout = "build/layout/cds_core.gds"
schematic = "build/netlist/cds_core.spice"

[[bench]]
name = "gain_cds"
deck = "tests/cases/datasheet_follower.sp"
