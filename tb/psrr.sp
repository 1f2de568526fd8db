psrr: supply rejection of the whole filter and of its rail, 4 MHz range, clk held low
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

* the supply carries the ac stimulus through its source resistance; the input is quiet
vsup vdd_src 0 dc {vdd} ac 1
rsup vdd_src vdd 1
vsig vsig 0 dc 0 ac 0

.options klu noopiter

* psrr.txt for scripts/psrr_post.tcl: frequency, the differential output, vddi
* and vdd, each as real and imaginary parts
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e4 1e7
let out_re = real(v(outp) - v(outn))
let out_im = imag(v(outp) - v(outn))
let vddi_re = real(v(xdut.vddi))
let vddi_im = imag(v(xdut.vddi))
let vdd_re = real(v(vdd))
let vdd_im = imag(v(vdd))
wrdata psrr.txt out_re out_im vddi_re vddi_im vdd_re vdd_im
.endc
.end
