* ladder of three ranges for the model's tests
.subckt ladder inp inn outp outn v1p v1n vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss
xterm inp inn vddi vss cmterm
xota1 inp inn v1p v1n vddi vss gmin
xota3a v1p v1n x2p x2n vddi vss gmcell
xota3b v3p v3n x2n x2p vddi vss gmcell
xota4a x2p x2n v1n v1p vddi vss gmcell
xota4b x2p x2n v3p v3n vddi vss gmcell
xota5a v3p v3n x4p x4n vddi vss gmcell
xota5b outp outn x4n x4p vddi vss gmcell
xota6a x4p x4n v3n v3p vddi vss gmcell
xota6b x4p x4n outp outn vddi vss gmcell
xcm1 v1p v1n vddi vss cmquad
xcm2 x2p x2n vddi vss cmquadx
xcm3 v3p v3n vddi vss cmquadx
xcm4 x4p x4n vddi vss cmquadx
xcm5 outp outn vddi vss cmquad
xcx2 x2p x2n conn connb vddi vss cancel
xcx3 v3p v3n conn connb vddi vss cancel
xcx4 x4p x4n conn connb vddi vss cancel
xc1a v1p v1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2a x2p x2n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3a v3p v3n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl4a x4p x4n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5a outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2p v1p v3p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n v3n v1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4p v3p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4n outn v3n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbl2u1 x2p x2n bl2t1 bl2b1 vcm conn connb park parkb vdd vss capsw
xbl2c1a bl2t1 bl2b1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xvl2u1 x2p x2n vl2t1 vl2b1 vcm connv connvb parkv parkvb vdd vss capsw
xvl2c1a vl2t1 vl2b1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends
