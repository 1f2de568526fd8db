loop: tuning loop of the drawn core, opened at the pass gate inside the whole filter
* baregm_core comes from signoff/core.toml (extracted); the rest of the filter,
* its load, is the schematic of its leaves
.include $ROOT/build/gmcell.spice
.include $ROOT/build/gmin.spice
.include $ROOT/build/cmquad.spice
.include $ROOT/build/cmquadx.spice
.include $ROOT/build/cmterm.spice
.include $ROOT/build/capsw.spice
.include $ROOT/build/cancel.spice
.include $ROOT/build/rangedrv.spice
.include $ROOT/build/lag.spice
.include $ROOT/build/mirrors.spice
.include $ROOT/build/vcmgen.spice
.include $ROOT/tb/loop.spice
