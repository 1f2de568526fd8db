drift: edge at the supply and temperature of the run against 1.8 V and 27 C, every range
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

.param vsupply={vdd}
vsup vdd 0 {vsupply}
vsig vsig 0 dc 0 ac 1

* the edge needs the passband and the -3 dB point only, both under 10 MHz
.options klu noopiter

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata drift_hi.txt gdb
alter vrange dc = $&supply
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata drift_lo.txt gdb
alter vrange dc = 0
alter vrangev dc = $&supply
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata drift_vlo.txt gdb

* the same process at 1.8 V and 27 C, which holds for the three runs below
alter vsup dc = 1.8
option temp=27
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata nominal_vlo.txt gdb
alter vrangev dc = 0
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata nominal_hi.txt gdb
alter vrange dc = $&supply
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata nominal_lo.txt gdb
.endc
.end
