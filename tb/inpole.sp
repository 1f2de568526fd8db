inpole: the input pole of the mixer's 10 kOhm against the input node, over the edge (R5)
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

vsup vdd 0 {vdd}
vsig vsig 0 dc 0 ac 1

.options klu
.control
set wr_singlescale
set wr_vecnames
op
ac dec 100 1e4 1e9
let gdb = db(v(inp)-v(inn))
wrdata inpole.txt gdb
let gdb = db(v(outp)-v(outn))
wrdata ac_hi.txt gdb
.endc
.end
