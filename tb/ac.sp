ac: passband edge, ripple and stopband in the three ranges, clk held low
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
alter vrange dc = $&supply
ac dec 100 1e4 1e8
let gdb = db(v(outp)-v(outn))
wrdata ac_lo.txt gdb

* range_vlo alone selects the 1 mhz range
alter vrange dc = 0
alter vrangev dc = $&supply
ac dec 100 1e4 1e8
let gdb = db(v(outp)-v(outn))
wrdata ac_vlo.txt gdb
.endc
.end
