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
.options klu

.control
set wr_singlescale
set wr_vecnames
op
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata drift_hi.txt gdb
alterparam rlo=1
reset
op
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata drift_lo.txt gdb
alterparam rlo=0
alterparam rvlo=1
reset
op
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata drift_vlo.txt gdb

* the same process at 1.8 V and 27 C; reset brings back the deck's .temp
alterparam vsupply=1.8
reset
option temp=27
op
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata nominal_vlo.txt gdb
alterparam rvlo=0
reset
option temp=27
op
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata nominal_hi.txt gdb
alterparam rlo=1
reset
option temp=27
op
ac dec 100 1e4 1e7
let gdb = db(v(outp)-v(outn))
wrdata nominal_lo.txt gdb
.endc
.end
