range driver: break-before-make of both pairs into the ladder's banks, cancel cells and lag bypasses, no clock
.include $ROOT/spice/caps.spice
.csparam vdd_level = {vdd}
vsup vdd 0 {vdd}
vcm vcm 0 0.55
vddi vddi 0 1.18

* range_lo high from 20 to 140 ns, range_vlo from 80 to 200 ns and again from
* 260 ns, through 1 kohm with 2 ns edges: every pin combination, and each pair
* toggles both ways; the gates settle within 10 ns
vrange range_source 0 dc 0 pwl(0 0 20n 0 22n {vdd} 140n {vdd} 142n 0)
rsource range_source range_lo 1k
vrangev range_vsource 0 dc 0 pwl(0 0 80n 0 82n {vdd} 200n {vdd} 202n 0 260n 0 262n {vdd})
rvsource range_vsource range_vlo 1k
xdriver range_lo range_vlo conn connb park parkb connv connvb parkv parkvb vdd 0 rangedrv

* the ladder's 60 bank units, their nodes held at vcm
xbanks v1p v1n x2p x2n v3p v3n x4p x4n outp outn vddi vcm conn connb park parkb
+ connv connvb parkv parkvb vdd 0 banks
xbv1p v1p vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbv1n v1n vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbx2p x2p vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbx2n x2n vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbv3p v3p vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbv3n v3n vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbx4p x4p vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbx4n x4n vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbv5p outp vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbv5n outn vcm 0 sky130_fd_pr__res_high_po w=1 l=60

* cancel cells of X2, V3 and X4 and the sixteen lag cells, their nodes at vcm
xcx2 vcm vcm conn connb vddi 0 cancel
xcx3 vcm vcm conn connb vddi 0 cancel
xcx4 vcm vcm conn connb vddi 0 cancel
xlag3ap vcm g3ap connv connvb vdd 0 lag
xlag3an vcm g3an connv connvb vdd 0 lag
xlag3bp vcm g3bp connv connvb vdd 0 lag
xlag3bn vcm g3bn connv connvb vdd 0 lag
xlag4ap vcm g4ap connv connvb vdd 0 lag
xlag4an vcm g4an connv connvb vdd 0 lag
xlag4bp vcm g4bp connv connvb vdd 0 lag
xlag4bn vcm g4bn connv connvb vdd 0 lag
xlag5ap vcm g5ap connv connvb vdd 0 lag
xlag5an vcm g5an connv connvb vdd 0 lag
xlag5bp vcm g5bp connv connvb vdd 0 lag
xlag5bn vcm g5bn connv connvb vdd 0 lag
xlag6ap vcm g6ap connv connvb vdd 0 lag
xlag6an vcm g6an connv connvb vdd 0 lag
xlag6bp vcm g6bp connv connvb vdd 0 lag
xlag6bn vcm g6bn connv connvb vdd 0 lag

.options klu

.control
set wr_singlescale
set wr_vecnames
save range_lo range_vlo conn connb park parkb connv connvb parkv parkvb vdd

* every pin combination: range_op<range_lo><range_vlo>.txt
op
wrdata range_op00.txt v(range_lo) v(range_vlo) v(conn) v(connb) v(park) v(parkb) v(connv) v(connvb) v(parkv) v(parkvb) v(vdd)
alter vrange dc = $&vdd_level
op
wrdata range_op10.txt v(range_lo) v(range_vlo) v(conn) v(connb) v(park) v(parkb) v(connv) v(connvb) v(parkv) v(parkvb) v(vdd)
alter vrangev dc = $&vdd_level
op
wrdata range_op11.txt v(range_lo) v(range_vlo) v(conn) v(connb) v(park) v(parkb) v(connv) v(connvb) v(parkv) v(parkvb) v(vdd)
alter vrange dc = 0
op
wrdata range_op01.txt v(range_lo) v(range_vlo) v(conn) v(connb) v(park) v(parkb) v(connv) v(connvb) v(parkv) v(parkvb) v(vdd)

* the print step bounds the time step: 50 ps is 40 points an edge
alter vrangev dc = 0
tran 50p 320n
wrdata range_tran.txt v(range_lo) v(range_vlo) v(conn) v(connb) v(park) v(parkb) v(connv) v(connvb) v(parkv) v(parkvb) v(vdd)
.endc
.end
