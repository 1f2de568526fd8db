loop: tuning loop opened at the pass gate with Tian's probe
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
.include $ROOT/spice/tune.spice

vsup vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
xtune vdd 0 iref vddi vcm eaout pgate tune
vprobe pgate eaout dc 0 ac 1
iprobe 0 pgate dc 0 ac 0

* stand-in for the ladder on vddi: ten gmcells, the input cell and five cmquads
* with every port on vcm, and the 1 pF a side of output load
xcell1 vcm vcm vcm vcm vddi 0 gmcell
xcell2 vcm vcm vcm vcm vddi 0 gmcell
xcell3 vcm vcm vcm vcm vddi 0 gmcell
xcell4 vcm vcm vcm vcm vddi 0 gmcell
xcell5 vcm vcm vcm vcm vddi 0 gmcell
xcell6 vcm vcm vcm vcm vddi 0 gmcell
xcell7 vcm vcm vcm vcm vddi 0 gmcell
xcell8 vcm vcm vcm vcm vddi 0 gmcell
xcell9 vcm vcm vcm vcm vddi 0 gmcell
xcell10 vcm vcm vcm vcm vddi 0 gmcell
xinput vcm vcm vcm vcm vddi 0 gmcell
xquad1 vcm vcm vddi 0 cmquad
xquad2 vcm vcm vddi 0 cmquad
xquad3 vcm vcm vddi 0 cmquad
xquad4 vcm vcm vddi 0 cmquad
xquad5 vcm vcm vddi 0 cmquad
xloadp vcm 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xloadn vcm 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

.control
set wr_singlescale
set wr_vecnames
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
.endc
.end
