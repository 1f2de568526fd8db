loop: tuning loop opened at the pass gate inside the whole filter, with Tian's probe
* every leaf comes from signoff/baregm.toml's cells
.include $ROOT/tb/loop.spice
