ds_unit: one unit alone
.include $ROOT/ds_top.spice
xu in out vdd 0 unit
.end
