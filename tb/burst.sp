burst: rail under a 1 MHz, 400 mVpp differential input burst switched on at 5 us
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

* the mixer's differential signal: 0.2 V amplitude from 5 us, from the tuned
* operating point; burst.txt for scripts/burst_post.tcl has time and vddi
vsig vsig 0 sin(0 0.2 1meg 5u)
vsup vdd 0 {vdd}

.options klu
.control
set wr_singlescale
set wr_vecnames
save xdut.vddi
tran 10n 35u
let vddi = v(xdut.vddi)
wrdata burst.txt vddi
.endc
.end
