tune_startup: the tuning loop from a 10 us supply ramp
* startup.txt columns: time, vddi, idd (drawn from the supply, positive)
.include $ROOT/spice/tune.spice

vramp vsrc 0 pwl(0 0 1u 0 11u {vdd})
rsup vsrc vdd 1
iref vdd iref 10u
riref vdd iref 10meg
xtune vdd 0 iref vddi vcm pgate pgate tune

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
tran 20n 60u 0 20n
let idd = -i(vramp)
wrdata startup.txt vddi idd

* settled once vddi stays within 1% of its value at the end
let last = length(time) - 1
let final = v(vddi)[last]
let outside = abs(v(vddi) - final) gt 0.01*final
let startup_us = (vecmax(time*outside) - 1u)*1e6
print startup_us
.endc
.end
