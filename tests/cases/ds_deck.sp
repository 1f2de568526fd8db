ds_deck: the filter, whose top level holds the drawn core
.include $ROOT/ds_top.spice
xdut in out vdd 0 top
vsup vdd 0 1.8
.end
