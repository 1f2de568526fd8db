range driver: break-before-make into 34 bank units, no clock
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
xunit21 p21 n21 tp21 tn21 vcm conn connb park parkb vdd 0 capsw
xbank21a tp21 tn21 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank21b tn21 tp21 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp21 p21 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn21 n21 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit22 p22 n22 tp22 tn22 vcm conn connb park parkb vdd 0 capsw
xbank22a tp22 tn22 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank22b tn22 tp22 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp22 p22 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn22 n22 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit23 p23 n23 tp23 tn23 vcm conn connb park parkb vdd 0 capsw
xbank23a tp23 tn23 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank23b tn23 tp23 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp23 p23 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn23 n23 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit24 p24 n24 tp24 tn24 vcm conn connb park parkb vdd 0 capsw
xbank24a tp24 tn24 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank24b tn24 tp24 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp24 p24 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn24 n24 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit25 p25 n25 tp25 tn25 vcm conn connb park parkb vdd 0 capsw
xbank25a tp25 tn25 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank25b tn25 tp25 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp25 p25 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn25 n25 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit26 p26 n26 tp26 tn26 vcm conn connb park parkb vdd 0 capsw
xbank26a tp26 tn26 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank26b tn26 tp26 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp26 p26 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn26 n26 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit27 p27 n27 tp27 tn27 vcm conn connb park parkb vdd 0 capsw
xbank27a tp27 tn27 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank27b tn27 tp27 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp27 p27 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn27 n27 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit28 p28 n28 tp28 tn28 vcm conn connb park parkb vdd 0 capsw
xbank28a tp28 tn28 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank28b tn28 tp28 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp28 p28 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn28 n28 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit29 p29 n29 tp29 tn29 vcm conn connb park parkb vdd 0 capsw
xbank29a tp29 tn29 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank29b tn29 tp29 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp29 p29 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn29 n29 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit30 p30 n30 tp30 tn30 vcm conn connb park parkb vdd 0 capsw
xbank30a tp30 tn30 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank30b tn30 tp30 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp30 p30 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn30 n30 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit31 p31 n31 tp31 tn31 vcm conn connb park parkb vdd 0 capsw
xbank31a tp31 tn31 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank31b tn31 tp31 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp31 p31 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn31 n31 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit32 p32 n32 tp32 tn32 vcm conn connb park parkb vdd 0 capsw
xbank32a tp32 tn32 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank32b tn32 tp32 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp32 p32 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn32 n32 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit33 p33 n33 tp33 tn33 vcm conn connb park parkb vdd 0 capsw
xbank33a tp33 tn33 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank33b tn33 tp33 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp33 p33 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn33 n33 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xunit34 p34 n34 tp34 tn34 vcm conn connb park parkb vdd 0 capsw
xbank34a tp34 tn34 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank34b tn34 tp34 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbiasp34 p34 vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xbiasn34 n34 vcm 0 sky130_fd_pr__res_high_po w=1 l=60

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
