.subckt top in out vdd vss
xcore in mid vdd vss core
xladder mid out vdd vss
+ ladder
.ends
.subckt ladder a b vdd vss
xu a b vdd vss unit w=1
.ends
