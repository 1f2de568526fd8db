startup: rail and supply current after a 10 us supply ramp from 0 V
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo vdd 0 baregm

* the supply ramps from 0 V at 1 us through its source resistance
vramp vdd_src 0 pwl(0 0 1u 0 11u {vdd})
rsup vdd_src vdd 1
vsig vsig 0 0

.control
set wr_singlescale
set wr_vecnames
tran 20n 60u 0 20n uic
let vddi = v(xdut.vddi)
let idd = -i(vramp)
wrdata startup.txt vddi idd
.endc
.end
