ac_reset: the passband in the three ranges with clk held low, rst_n high and then low
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

vsup vdd 0 {vdd}
vsig vsig 0 dc 0 ac 1

.options klu noopiter

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1e4 1e8
let gdb = db(v(outp)-v(outn))
wrdata ac_hi.txt gdb
alterparam rlo=1
reset
ac dec 100 1e4 1e8
let gdb = db(v(outp)-v(outn))
wrdata ac_lo.txt gdb
* range_vlo over range_lo
alterparam rvlo=1
reset
ac dec 100 1e4 1e8
let gdb = db(v(outp)-v(outn))
wrdata ac_vlo.txt gdb

* rst_n low, clk still held low: the banks must not wait for the logic
alterparam rstn=0
reset
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata ac_vlo_reset.txt gdb
alterparam rvlo=0
reset
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata ac_lo_reset.txt gdb
alterparam rlo=0
reset
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata ac_hi_reset.txt gdb
.endc
.end
