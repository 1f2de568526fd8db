* loop bench body, shared by tb/loop.sp (signoff/baregm.toml) and
* tb/core_loop.sp (signoff/core.toml)
* loop.txt, for scripts/loop_post.tcl, has a header row and one row a frequency:
*   frequency
*   vv_re vv_im   v(pgate)  voltage injection (vprobe ac 1, iprobe ac 0)
*   yv_re yv_im   v(eaout)  voltage injection
*   iv_re iv_im   i(vprobe) voltage injection
*   vi_re vi_im   v(pgate)  current injection (vprobe ac 0, iprobe ac 1)
*   yi_re yi_im   v(eaout)  current injection
*   ii_re ii_im   i(vprobe) current injection
* vprobe runs from pgate (+, the loop input) to eaout (the driver) and
* iprobe drives its current into pgate, so T/(1 + T) = ii - vv.
* the deck prints vddi_op_v (the converged operating point that the loop is
* linearised at), vddi_settled_v (the end of a transient from a supply ramp
* at the same corner) and their difference, vddi_op_error_mv.

.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice

* the whole filter, quiet, loaded by the fixture; the loop is opened between
* the error amplifier's output and the pass gate inside the filter (R13)
xdut inp inn outp outn vcm iref range_lo range_vlo vdd 0 eaout pgate baregm_open
vsup vdd 0 dc {vdd} pwl(0 0 1u 0 3u {vdd})
vsig vsig 0 0
vprobe pgate eaout dc 0 ac 1
iprobe 0 pgate dc 0 ac 0

* the logic input that ready drives, in baregm, leaks to ground
rready ready 0 1g

.control
option klu
set wr_singlescale
set wr_vecnames
op
let vddi_op_v = v(xdut.vddi)
ac dec 20 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1g
let vv_re = real(ac1.v(pgate))
let vv_im = imag(ac1.v(pgate))
let yv_re = real(ac1.v(eaout))
let yv_im = imag(ac1.v(eaout))
let iv_re = real(ac1.i(vprobe))
let iv_im = imag(ac1.i(vprobe))
let vi_re = real(v(pgate))
let vi_im = imag(v(pgate))
let yi_re = real(v(eaout))
let yi_im = imag(v(eaout))
let ii_re = real(i(vprobe))
let ii_im = imag(i(vprobe))
wrdata loop.txt vv_re vv_im yv_re yv_im iv_re iv_im vi_re vi_im yi_re yi_im ii_re ii_im

* the same corner from a 2 us supply ramp, with the loop closed through vprobe;
* a slower ramp only adds time steps at low supply
save xdut.vddi
tran 100n 40u uic
let vddi_settled_v = v(xdut.vddi)[length(v(xdut.vddi)) - 1]
let vddi_op_v = op1.vddi_op_v
let vddi_op_error_mv = 1e3*(vddi_op_v - vddi_settled_v)
print vddi_op_v vddi_settled_v vddi_op_error_mv
.endc
.end
