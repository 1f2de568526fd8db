cm: passband gain against a 100 mV input common-mode step, every range
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

vsup vdd 0 {vdd}
vsig vsig 0 dc 0 ac 1

* the figure needs the passband and the -3 dB point only, both under 10 MHz
* at every corner
.options klu noopiter

.control
set wr_singlescale
set wr_vecnames
alter vrange dc = 0
alter vcmstep dc = 0
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata cm_hi_0.txt gdb

alter vrange dc = 0
alter vcmstep dc = 0.1
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata cm_hi_p.txt gdb

alter vrange dc = 0
alter vcmstep dc = -0.1
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata cm_hi_m.txt gdb

alter vrange dc = $&supply
alter vcmstep dc = 0
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata cm_lo_0.txt gdb

alter vrange dc = $&supply
alter vcmstep dc = 0.1
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata cm_lo_p.txt gdb

alter vrange dc = $&supply
alter vcmstep dc = -0.1
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata cm_lo_m.txt gdb

alter vrange dc = 0
alter vrangev dc = $&supply
alter vcmstep dc = 0
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata cm_vlo_0.txt gdb

alter vcmstep dc = 0.1
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata cm_vlo_p.txt gdb

alter vcmstep dc = -0.1
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata cm_vlo_m.txt gdb
.endc
.end
