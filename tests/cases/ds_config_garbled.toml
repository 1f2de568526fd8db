include = "ds_limits.toml"

[[spec]]
name "unit_gain"
