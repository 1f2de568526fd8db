hd3: third harmonic of a 200 mVpp differential 1 MHz input, 4 MHz range
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

vsup vdd 0 {vdd}
vsig vsig 0 dc 0 sin(0 0.1 1e6)

.options klu
.control
set wr_singlescale
set wr_vecnames
tran 2n 8u 0 2n
let vd = v(outp)-v(outn)
wrdata hd3.txt vd
.endc
.end
