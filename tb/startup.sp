startup: rail, supply current and ready after a 10 us supply ramp from 0 V, clk running
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_icarus.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

* the supply ramps from 0 V at 1 us through its source resistance
vramp vdd_src 0 pwl(0 0 1u 0 11u {vdd})
rsup vdd_src vdd 1
vsig vsig 0 0

.options klu
.control
set wr_singlescale
set wr_vecnames
* clk runs from the end of the supply ramp, and rst_n is released 1 us later;
* each clk edge is a breakpoint, which costs the run most of its time
alterparam clkon=1
alterparam tclk=11u
alterparam rstn=0
alterparam trst=12u
reset
save xdut.vddi vramp#branch ready vdd
tran 20n 77u 0 20n uic
let vddi = v(xdut.vddi)
let idd = -i(vramp)
let ready = v(ready)
let vdd = v(vdd)
wrdata startup.txt vddi idd ready vdd
.endc
.end
