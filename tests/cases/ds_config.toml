include = "ds_limits.toml"

[[cell]]
name = "core"
layout = "core.gds"
schematic = "core.spice"

[[cell]]
name = "unit"
schematic = "unit.spice"

[[bench]]
name = "ac"
deck = "ds_deck.sp"

[[bench]]
name = "unit"
deck = "ds_unit.sp"

[[spec]]
name = "unit_gain"
figure = "unit.gain_pct"
max = 2
unit = "%"
about = "Unit gain error"
at = { vdd = [1.62, 1.98], temp = [-40, 85] }
