range driver: break-before-make into the ladder's 20 bank units and 3 cancel cells, no clock
.csparam vdd_level = {vdd}
vsup vdd 0 {vdd}
vcm vcm 0 0.55

* range_lo low, high, low through 1 kohm, 2 ns edges
vrange range_source 0 dc 0 pwl(0 0 20n 0 22n {vdd} 120n {vdd} 122n 0)
rsource range_source range_lo 1k
xdriver range_lo conn connb park parkb vdd 0 rangedrv

* bank units, 1.0 pF each
xunit1 p1 n1 tp1 tn1 vcm conn connb park parkb vdd 0 capsw
xbank1a tp1 tn1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank1b tn1 tp1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp1 p1 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn1 n1 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit2 p2 n2 tp2 tn2 vcm conn connb park parkb vdd 0 capsw
xbank2a tp2 tn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank2b tn2 tp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp2 p2 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn2 n2 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit3 p3 n3 tp3 tn3 vcm conn connb park parkb vdd 0 capsw
xbank3a tp3 tn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank3b tn3 tp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp3 p3 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn3 n3 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit4 p4 n4 tp4 tn4 vcm conn connb park parkb vdd 0 capsw
xbank4a tp4 tn4 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank4b tn4 tp4 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp4 p4 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn4 n4 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit5 p5 n5 tp5 tn5 vcm conn connb park parkb vdd 0 capsw
xbank5a tp5 tn5 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank5b tn5 tp5 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp5 p5 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn5 n5 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit6 p6 n6 tp6 tn6 vcm conn connb park parkb vdd 0 capsw
xbank6a tp6 tn6 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank6b tn6 tp6 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp6 p6 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn6 n6 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit7 p7 n7 tp7 tn7 vcm conn connb park parkb vdd 0 capsw
xbank7a tp7 tn7 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank7b tn7 tp7 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp7 p7 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn7 n7 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit8 p8 n8 tp8 tn8 vcm conn connb park parkb vdd 0 capsw
xbank8a tp8 tn8 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank8b tn8 tp8 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp8 p8 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn8 n8 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit9 p9 n9 tp9 tn9 vcm conn connb park parkb vdd 0 capsw
xbank9a tp9 tn9 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank9b tn9 tp9 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp9 p9 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn9 n9 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit10 p10 n10 tp10 tn10 vcm conn connb park parkb vdd 0 capsw
xbank10a tp10 tn10 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank10b tn10 tp10 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp10 p10 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn10 n10 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit11 p11 n11 tp11 tn11 vcm conn connb park parkb vdd 0 capsw
xbank11a tp11 tn11 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank11b tn11 tp11 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp11 p11 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn11 n11 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit12 p12 n12 tp12 tn12 vcm conn connb park parkb vdd 0 capsw
xbank12a tp12 tn12 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank12b tn12 tp12 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp12 p12 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn12 n12 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit13 p13 n13 tp13 tn13 vcm conn connb park parkb vdd 0 capsw
xbank13a tp13 tn13 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank13b tn13 tp13 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp13 p13 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn13 n13 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit14 p14 n14 tp14 tn14 vcm conn connb park parkb vdd 0 capsw
xbank14a tp14 tn14 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank14b tn14 tp14 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp14 p14 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn14 n14 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit15 p15 n15 tp15 tn15 vcm conn connb park parkb vdd 0 capsw
xbank15a tp15 tn15 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank15b tn15 tp15 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp15 p15 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn15 n15 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit16 p16 n16 tp16 tn16 vcm conn connb park parkb vdd 0 capsw
xbank16a tp16 tn16 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank16b tn16 tp16 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp16 p16 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn16 n16 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit17 p17 n17 tp17 tn17 vcm conn connb park parkb vdd 0 capsw
xbank17a tp17 tn17 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank17b tn17 tp17 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp17 p17 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn17 n17 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit18 p18 n18 tp18 tn18 vcm conn connb park parkb vdd 0 capsw
xbank18a tp18 tn18 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank18b tn18 tp18 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp18 p18 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn18 n18 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit19 p19 n19 tp19 tn19 vcm conn connb park parkb vdd 0 capsw
xbank19a tp19 tn19 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank19b tn19 tp19 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp19 p19 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn19 n19 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit20 p20 n20 tp20 tn20 vcm conn connb park parkb vdd 0 capsw
xbank20a tp20 tn20 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank20b tn20 tp20 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp20 p20 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn20 n20 vcm 0 sky130_fd_pr__res_high_po w=1 l=60

* cancel cells of X2, V3 and X4, their nodes at vcm, on a rail as the loop sets it
vddi vddi 0 1.18
xcx2 vcm vcm conn connb vddi 0 cancel
xcx3 vcm vcm conn connb vddi 0 cancel
xcx4 vcm vcm conn connb vddi 0 cancel

.control
set wr_singlescale
set wr_vecnames
save range_lo conn connb park parkb vdd

op
echo "op, range_lo low: conn $&v(conn) connb $&v(connb) park $&v(park) parkb $&v(parkb)"
wrdata range_op0.txt v(range_lo) v(conn) v(connb) v(park) v(parkb) v(vdd)

alter vrange dc = $&vdd_level
op
echo "op, range_lo high: conn $&v(conn) connb $&v(connb) park $&v(park) parkb $&v(parkb)"
wrdata range_op1.txt v(range_lo) v(conn) v(connb) v(park) v(parkb) v(vdd)

tran 20p 220n
wrdata range_tran.txt v(range_lo) v(conn) v(connb) v(park) v(parkb) v(vdd)
.endc
.end
