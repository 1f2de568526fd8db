* fifth-order elliptic gm-c ladder: eleven cells, a cmquad a node, switched banks,
* switched loss cancellation at x2, v3 and x4
* element sizes come from caps.spice, written by scripts/caps.tcl

.subckt ladder inp inn outp outn v1p v1n vddi vcm conn connb park parkb vdd vss

* input termination and input cell
xterm inp inn vddi vss cmterm
xota1 inp inn v1p v1n vddi vss gmin

* source termination: OTA2 is drawn in the core, beside the master

* first gyrator, L2
xota3a v1p v1n x2p x2n vddi vss gmcell
xota3b v3p v3n x2n x2p vddi vss gmcell
xota4a x2p x2n v1n v1p vddi vss gmcell
xota4b x2p x2n v3p v3n vddi vss gmcell

* second gyrator, L4
xota5a v3p v3n x4p x4n vddi vss gmcell
xota5b outp outn x4n x4p vddi vss gmcell
xota6a x4p x4n v3n v3p vddi vss gmcell
xota6b x4p x4n outp outn vddi vss gmcell

* load termination: OTA7 is drawn in the core, beside the master

* output common mode, one quad a node
xcm1 v1p v1n vddi vss cmquad
xcm2 x2p x2n vddi vss cmquadx
xcm3 v3p v3n vddi vss cmquadx
xcm4 x4p x4n vddi vss cmquadx
xcm5 outp outn vddi vss cmquad

* 2 mhz range only, switched with the banks: -0.01 gm a node takes back part of
* the loss that the halved lag leaves; the net conductance stays positive (nodeg)
xcx2 x2p x2n conn connb vddi vss cancel
xcx3 v3p v3n conn connb vddi vss cancel
xcx4 x4p x4n conn connb vddi vss cancel

* base capacitors, split in two with plates swapped
xc1a v1p v1n sky130_fd_pr__cap_mim_m3_1 w={w_c1} l={w_c1}
xc1b v1n v1p sky130_fd_pr__cap_mim_m3_1 w={w_c1} l={w_c1}
xcl2a x2p x2n sky130_fd_pr__cap_mim_m3_1 w={w_cl2} l={w_cl2}
xcl2b x2n x2p sky130_fd_pr__cap_mim_m3_1 w={w_cl2} l={w_cl2}
xc3a v3p v3n sky130_fd_pr__cap_mim_m3_1 w={w_c3} l={w_c3}
xc3b v3n v3p sky130_fd_pr__cap_mim_m3_1 w={w_c3} l={w_c3}
xcl4a x4p x4n sky130_fd_pr__cap_mim_m3_1 w={w_cl4} l={w_cl4}
xcl4b x4n x4p sky130_fd_pr__cap_mim_m3_1 w={w_cl4} l={w_cl4}
xc5a outp outn sky130_fd_pr__cap_mim_m3_1 w={w_c5} l={w_c5}
xc5b outn outp sky130_fd_pr__cap_mim_m3_1 w={w_c5} l={w_c5}

* c2 and c4 float between ladder nodes on each side
xc2p v1p v3p sky130_fd_pr__cap_mim_m3_1 w={w_c2} l={w_c2}
xc2n v3n v1n sky130_fd_pr__cap_mim_m3_1 w={w_c2} l={w_c2}
xc4p v3p outp sky130_fd_pr__cap_mim_m3_1 w={w_c4} l={w_c4}
xc4n outn v3n sky130_fd_pr__cap_mim_m3_1 w={w_c4} l={w_c4}

* low-range banks: one switch unit and mim pair for each 1 pF or less, with lvt
* gates on both plates (n 1 : p 4, L = 1 um, at vcm against vss and vddi like the
* cells' inputs) so that each bank's mix of mim and mos is its node's and the
* ratio of the ranges holds over the mim corner and temperature (caps.tcl)
xb1u1 v1p v1n b1t1 b1b1 vcm conn connb park parkb vdd vss capsw
xb1u2 v1p v1n b1t2 b1b2 vcm conn connb park parkb vdd vss capsw
xb1u3 v1p v1n b1t3 b1b3 vcm conn connb park parkb vdd vss capsw
xb1c1a b1t1 b1b1 sky130_fd_pr__cap_mim_m3_1 w={w_b1} l={w_b1}
xb1c1b b1b1 b1t1 sky130_fd_pr__cap_mim_m3_1 w={w_b1} l={w_b1}
xb1c2a b1t2 b1b2 sky130_fd_pr__cap_mim_m3_1 w={w_b1} l={w_b1}
xb1c2b b1b2 b1t2 sky130_fd_pr__cap_mim_m3_1 w={w_b1} l={w_b1}
xb1c3a b1t3 b1b3 sky130_fd_pr__cap_mim_m3_1 w={w_b1} l={w_b1}
xb1c3b b1b3 b1t3 sky130_fd_pr__cap_mim_m3_1 w={w_b1} l={w_b1}
xb1g1tn vss b1t1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g1} nf=4 ad={0.145*w_g1} as={0.2175*w_g1} pd={w_g1+1.16} ps={1.5*w_g1+1.74} nrd={0.29/w_g1} nrs={0.29/w_g1} sa=0 sb=0 sd=0
xb1g1tp vddi b1t1 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g1} nf=16 ad={0.58*w_g1} as={0.6525*w_g1} pd={4*w_g1+4.64} ps={4.5*w_g1+5.22} nrd={0.0725/w_g1} nrs={0.0725/w_g1} sa=0 sb=0 sd=0
xb1g1bn vss b1b1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g1} nf=4 ad={0.145*w_g1} as={0.2175*w_g1} pd={w_g1+1.16} ps={1.5*w_g1+1.74} nrd={0.29/w_g1} nrs={0.29/w_g1} sa=0 sb=0 sd=0
xb1g1bp vddi b1b1 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g1} nf=16 ad={0.58*w_g1} as={0.6525*w_g1} pd={4*w_g1+4.64} ps={4.5*w_g1+5.22} nrd={0.0725/w_g1} nrs={0.0725/w_g1} sa=0 sb=0 sd=0
xb1g2tn vss b1t2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g1} nf=4 ad={0.145*w_g1} as={0.2175*w_g1} pd={w_g1+1.16} ps={1.5*w_g1+1.74} nrd={0.29/w_g1} nrs={0.29/w_g1} sa=0 sb=0 sd=0
xb1g2tp vddi b1t2 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g1} nf=16 ad={0.58*w_g1} as={0.6525*w_g1} pd={4*w_g1+4.64} ps={4.5*w_g1+5.22} nrd={0.0725/w_g1} nrs={0.0725/w_g1} sa=0 sb=0 sd=0
xb1g2bn vss b1b2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g1} nf=4 ad={0.145*w_g1} as={0.2175*w_g1} pd={w_g1+1.16} ps={1.5*w_g1+1.74} nrd={0.29/w_g1} nrs={0.29/w_g1} sa=0 sb=0 sd=0
xb1g2bp vddi b1b2 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g1} nf=16 ad={0.58*w_g1} as={0.6525*w_g1} pd={4*w_g1+4.64} ps={4.5*w_g1+5.22} nrd={0.0725/w_g1} nrs={0.0725/w_g1} sa=0 sb=0 sd=0
xb1g3tn vss b1t3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g1} nf=4 ad={0.145*w_g1} as={0.2175*w_g1} pd={w_g1+1.16} ps={1.5*w_g1+1.74} nrd={0.29/w_g1} nrs={0.29/w_g1} sa=0 sb=0 sd=0
xb1g3tp vddi b1t3 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g1} nf=16 ad={0.58*w_g1} as={0.6525*w_g1} pd={4*w_g1+4.64} ps={4.5*w_g1+5.22} nrd={0.0725/w_g1} nrs={0.0725/w_g1} sa=0 sb=0 sd=0
xb1g3bn vss b1b3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g1} nf=4 ad={0.145*w_g1} as={0.2175*w_g1} pd={w_g1+1.16} ps={1.5*w_g1+1.74} nrd={0.29/w_g1} nrs={0.29/w_g1} sa=0 sb=0 sd=0
xb1g3bp vddi b1b3 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g1} nf=16 ad={0.58*w_g1} as={0.6525*w_g1} pd={4*w_g1+4.64} ps={4.5*w_g1+5.22} nrd={0.0725/w_g1} nrs={0.0725/w_g1} sa=0 sb=0 sd=0

xbl2u1 x2p x2n bl2t1 bl2b1 vcm conn connb park parkb vdd vss capsw
xbl2u2 x2p x2n bl2t2 bl2b2 vcm conn connb park parkb vdd vss capsw
xbl2u3 x2p x2n bl2t3 bl2b3 vcm conn connb park parkb vdd vss capsw
xbl2c1a bl2t1 bl2b1 sky130_fd_pr__cap_mim_m3_1 w={w_bl2} l={w_bl2}
xbl2c1b bl2b1 bl2t1 sky130_fd_pr__cap_mim_m3_1 w={w_bl2} l={w_bl2}
xbl2c2a bl2t2 bl2b2 sky130_fd_pr__cap_mim_m3_1 w={w_bl2} l={w_bl2}
xbl2c2b bl2b2 bl2t2 sky130_fd_pr__cap_mim_m3_1 w={w_bl2} l={w_bl2}
xbl2c3a bl2t3 bl2b3 sky130_fd_pr__cap_mim_m3_1 w={w_bl2} l={w_bl2}
xbl2c3b bl2b3 bl2t3 sky130_fd_pr__cap_mim_m3_1 w={w_bl2} l={w_bl2}
xbl2g1tn vss bl2t1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_gl2} nf=4 ad={0.145*w_gl2} as={0.2175*w_gl2} pd={w_gl2+1.16} ps={1.5*w_gl2+1.74} nrd={0.29/w_gl2} nrs={0.29/w_gl2} sa=0 sb=0 sd=0
xbl2g1tp vddi bl2t1 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_gl2} nf=16 ad={0.58*w_gl2} as={0.6525*w_gl2} pd={4*w_gl2+4.64} ps={4.5*w_gl2+5.22} nrd={0.0725/w_gl2} nrs={0.0725/w_gl2} sa=0 sb=0 sd=0
xbl2g1bn vss bl2b1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_gl2} nf=4 ad={0.145*w_gl2} as={0.2175*w_gl2} pd={w_gl2+1.16} ps={1.5*w_gl2+1.74} nrd={0.29/w_gl2} nrs={0.29/w_gl2} sa=0 sb=0 sd=0
xbl2g1bp vddi bl2b1 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_gl2} nf=16 ad={0.58*w_gl2} as={0.6525*w_gl2} pd={4*w_gl2+4.64} ps={4.5*w_gl2+5.22} nrd={0.0725/w_gl2} nrs={0.0725/w_gl2} sa=0 sb=0 sd=0
xbl2g2tn vss bl2t2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_gl2} nf=4 ad={0.145*w_gl2} as={0.2175*w_gl2} pd={w_gl2+1.16} ps={1.5*w_gl2+1.74} nrd={0.29/w_gl2} nrs={0.29/w_gl2} sa=0 sb=0 sd=0
xbl2g2tp vddi bl2t2 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_gl2} nf=16 ad={0.58*w_gl2} as={0.6525*w_gl2} pd={4*w_gl2+4.64} ps={4.5*w_gl2+5.22} nrd={0.0725/w_gl2} nrs={0.0725/w_gl2} sa=0 sb=0 sd=0
xbl2g2bn vss bl2b2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_gl2} nf=4 ad={0.145*w_gl2} as={0.2175*w_gl2} pd={w_gl2+1.16} ps={1.5*w_gl2+1.74} nrd={0.29/w_gl2} nrs={0.29/w_gl2} sa=0 sb=0 sd=0
xbl2g2bp vddi bl2b2 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_gl2} nf=16 ad={0.58*w_gl2} as={0.6525*w_gl2} pd={4*w_gl2+4.64} ps={4.5*w_gl2+5.22} nrd={0.0725/w_gl2} nrs={0.0725/w_gl2} sa=0 sb=0 sd=0
xbl2g3tn vss bl2t3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_gl2} nf=4 ad={0.145*w_gl2} as={0.2175*w_gl2} pd={w_gl2+1.16} ps={1.5*w_gl2+1.74} nrd={0.29/w_gl2} nrs={0.29/w_gl2} sa=0 sb=0 sd=0
xbl2g3tp vddi bl2t3 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_gl2} nf=16 ad={0.58*w_gl2} as={0.6525*w_gl2} pd={4*w_gl2+4.64} ps={4.5*w_gl2+5.22} nrd={0.0725/w_gl2} nrs={0.0725/w_gl2} sa=0 sb=0 sd=0
xbl2g3bn vss bl2b3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_gl2} nf=4 ad={0.145*w_gl2} as={0.2175*w_gl2} pd={w_gl2+1.16} ps={1.5*w_gl2+1.74} nrd={0.29/w_gl2} nrs={0.29/w_gl2} sa=0 sb=0 sd=0
xbl2g3bp vddi bl2b3 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_gl2} nf=16 ad={0.58*w_gl2} as={0.6525*w_gl2} pd={4*w_gl2+4.64} ps={4.5*w_gl2+5.22} nrd={0.0725/w_gl2} nrs={0.0725/w_gl2} sa=0 sb=0 sd=0

xb3u1 v3p v3n b3t1 b3b1 vcm conn connb park parkb vdd vss capsw
xb3u2 v3p v3n b3t2 b3b2 vcm conn connb park parkb vdd vss capsw
xb3u3 v3p v3n b3t3 b3b3 vcm conn connb park parkb vdd vss capsw
xb3u4 v3p v3n b3t4 b3b4 vcm conn connb park parkb vdd vss capsw
xb3c1a b3t1 b3b1 sky130_fd_pr__cap_mim_m3_1 w={w_b3} l={w_b3}
xb3c1b b3b1 b3t1 sky130_fd_pr__cap_mim_m3_1 w={w_b3} l={w_b3}
xb3c2a b3t2 b3b2 sky130_fd_pr__cap_mim_m3_1 w={w_b3} l={w_b3}
xb3c2b b3b2 b3t2 sky130_fd_pr__cap_mim_m3_1 w={w_b3} l={w_b3}
xb3c3a b3t3 b3b3 sky130_fd_pr__cap_mim_m3_1 w={w_b3} l={w_b3}
xb3c3b b3b3 b3t3 sky130_fd_pr__cap_mim_m3_1 w={w_b3} l={w_b3}
xb3c4a b3t4 b3b4 sky130_fd_pr__cap_mim_m3_1 w={w_b3} l={w_b3}
xb3c4b b3b4 b3t4 sky130_fd_pr__cap_mim_m3_1 w={w_b3} l={w_b3}
xb3g1tn vss b3t1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g3} nf=4 ad={0.145*w_g3} as={0.2175*w_g3} pd={w_g3+1.16} ps={1.5*w_g3+1.74} nrd={0.29/w_g3} nrs={0.29/w_g3} sa=0 sb=0 sd=0
xb3g1tp vddi b3t1 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g3} nf=16 ad={0.58*w_g3} as={0.6525*w_g3} pd={4*w_g3+4.64} ps={4.5*w_g3+5.22} nrd={0.0725/w_g3} nrs={0.0725/w_g3} sa=0 sb=0 sd=0
xb3g1bn vss b3b1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g3} nf=4 ad={0.145*w_g3} as={0.2175*w_g3} pd={w_g3+1.16} ps={1.5*w_g3+1.74} nrd={0.29/w_g3} nrs={0.29/w_g3} sa=0 sb=0 sd=0
xb3g1bp vddi b3b1 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g3} nf=16 ad={0.58*w_g3} as={0.6525*w_g3} pd={4*w_g3+4.64} ps={4.5*w_g3+5.22} nrd={0.0725/w_g3} nrs={0.0725/w_g3} sa=0 sb=0 sd=0
xb3g2tn vss b3t2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g3} nf=4 ad={0.145*w_g3} as={0.2175*w_g3} pd={w_g3+1.16} ps={1.5*w_g3+1.74} nrd={0.29/w_g3} nrs={0.29/w_g3} sa=0 sb=0 sd=0
xb3g2tp vddi b3t2 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g3} nf=16 ad={0.58*w_g3} as={0.6525*w_g3} pd={4*w_g3+4.64} ps={4.5*w_g3+5.22} nrd={0.0725/w_g3} nrs={0.0725/w_g3} sa=0 sb=0 sd=0
xb3g2bn vss b3b2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g3} nf=4 ad={0.145*w_g3} as={0.2175*w_g3} pd={w_g3+1.16} ps={1.5*w_g3+1.74} nrd={0.29/w_g3} nrs={0.29/w_g3} sa=0 sb=0 sd=0
xb3g2bp vddi b3b2 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g3} nf=16 ad={0.58*w_g3} as={0.6525*w_g3} pd={4*w_g3+4.64} ps={4.5*w_g3+5.22} nrd={0.0725/w_g3} nrs={0.0725/w_g3} sa=0 sb=0 sd=0
xb3g3tn vss b3t3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g3} nf=4 ad={0.145*w_g3} as={0.2175*w_g3} pd={w_g3+1.16} ps={1.5*w_g3+1.74} nrd={0.29/w_g3} nrs={0.29/w_g3} sa=0 sb=0 sd=0
xb3g3tp vddi b3t3 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g3} nf=16 ad={0.58*w_g3} as={0.6525*w_g3} pd={4*w_g3+4.64} ps={4.5*w_g3+5.22} nrd={0.0725/w_g3} nrs={0.0725/w_g3} sa=0 sb=0 sd=0
xb3g3bn vss b3b3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g3} nf=4 ad={0.145*w_g3} as={0.2175*w_g3} pd={w_g3+1.16} ps={1.5*w_g3+1.74} nrd={0.29/w_g3} nrs={0.29/w_g3} sa=0 sb=0 sd=0
xb3g3bp vddi b3b3 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g3} nf=16 ad={0.58*w_g3} as={0.6525*w_g3} pd={4*w_g3+4.64} ps={4.5*w_g3+5.22} nrd={0.0725/w_g3} nrs={0.0725/w_g3} sa=0 sb=0 sd=0
xb3g4tn vss b3t4 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g3} nf=4 ad={0.145*w_g3} as={0.2175*w_g3} pd={w_g3+1.16} ps={1.5*w_g3+1.74} nrd={0.29/w_g3} nrs={0.29/w_g3} sa=0 sb=0 sd=0
xb3g4tp vddi b3t4 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g3} nf=16 ad={0.58*w_g3} as={0.6525*w_g3} pd={4*w_g3+4.64} ps={4.5*w_g3+5.22} nrd={0.0725/w_g3} nrs={0.0725/w_g3} sa=0 sb=0 sd=0
xb3g4bn vss b3b4 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g3} nf=4 ad={0.145*w_g3} as={0.2175*w_g3} pd={w_g3+1.16} ps={1.5*w_g3+1.74} nrd={0.29/w_g3} nrs={0.29/w_g3} sa=0 sb=0 sd=0
xb3g4bp vddi b3b4 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g3} nf=16 ad={0.58*w_g3} as={0.6525*w_g3} pd={4*w_g3+4.64} ps={4.5*w_g3+5.22} nrd={0.0725/w_g3} nrs={0.0725/w_g3} sa=0 sb=0 sd=0

xbl4u1 x4p x4n bl4t1 bl4b1 vcm conn connb park parkb vdd vss capsw
xbl4u2 x4p x4n bl4t2 bl4b2 vcm conn connb park parkb vdd vss capsw
xbl4c1a bl4t1 bl4b1 sky130_fd_pr__cap_mim_m3_1 w={w_bl4} l={w_bl4}
xbl4c1b bl4b1 bl4t1 sky130_fd_pr__cap_mim_m3_1 w={w_bl4} l={w_bl4}
xbl4c2a bl4t2 bl4b2 sky130_fd_pr__cap_mim_m3_1 w={w_bl4} l={w_bl4}
xbl4c2b bl4b2 bl4t2 sky130_fd_pr__cap_mim_m3_1 w={w_bl4} l={w_bl4}
xbl4g1tn vss bl4t1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_gl4} nf=4 ad={0.145*w_gl4} as={0.2175*w_gl4} pd={w_gl4+1.16} ps={1.5*w_gl4+1.74} nrd={0.29/w_gl4} nrs={0.29/w_gl4} sa=0 sb=0 sd=0
xbl4g1tp vddi bl4t1 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_gl4} nf=16 ad={0.58*w_gl4} as={0.6525*w_gl4} pd={4*w_gl4+4.64} ps={4.5*w_gl4+5.22} nrd={0.0725/w_gl4} nrs={0.0725/w_gl4} sa=0 sb=0 sd=0
xbl4g1bn vss bl4b1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_gl4} nf=4 ad={0.145*w_gl4} as={0.2175*w_gl4} pd={w_gl4+1.16} ps={1.5*w_gl4+1.74} nrd={0.29/w_gl4} nrs={0.29/w_gl4} sa=0 sb=0 sd=0
xbl4g1bp vddi bl4b1 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_gl4} nf=16 ad={0.58*w_gl4} as={0.6525*w_gl4} pd={4*w_gl4+4.64} ps={4.5*w_gl4+5.22} nrd={0.0725/w_gl4} nrs={0.0725/w_gl4} sa=0 sb=0 sd=0
xbl4g2tn vss bl4t2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_gl4} nf=4 ad={0.145*w_gl4} as={0.2175*w_gl4} pd={w_gl4+1.16} ps={1.5*w_gl4+1.74} nrd={0.29/w_gl4} nrs={0.29/w_gl4} sa=0 sb=0 sd=0
xbl4g2tp vddi bl4t2 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_gl4} nf=16 ad={0.58*w_gl4} as={0.6525*w_gl4} pd={4*w_gl4+4.64} ps={4.5*w_gl4+5.22} nrd={0.0725/w_gl4} nrs={0.0725/w_gl4} sa=0 sb=0 sd=0
xbl4g2bn vss bl4b2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_gl4} nf=4 ad={0.145*w_gl4} as={0.2175*w_gl4} pd={w_gl4+1.16} ps={1.5*w_gl4+1.74} nrd={0.29/w_gl4} nrs={0.29/w_gl4} sa=0 sb=0 sd=0
xbl4g2bp vddi bl4b2 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_gl4} nf=16 ad={0.58*w_gl4} as={0.6525*w_gl4} pd={4*w_gl4+4.64} ps={4.5*w_gl4+5.22} nrd={0.0725/w_gl4} nrs={0.0725/w_gl4} sa=0 sb=0 sd=0

xb5u1 outp outn b5t1 b5b1 vcm conn connb park parkb vdd vss capsw
xb5u2 outp outn b5t2 b5b2 vcm conn connb park parkb vdd vss capsw
xb5c1a b5t1 b5b1 sky130_fd_pr__cap_mim_m3_1 w={w_b5} l={w_b5}
xb5c1b b5b1 b5t1 sky130_fd_pr__cap_mim_m3_1 w={w_b5} l={w_b5}
xb5c2a b5t2 b5b2 sky130_fd_pr__cap_mim_m3_1 w={w_b5} l={w_b5}
xb5c2b b5b2 b5t2 sky130_fd_pr__cap_mim_m3_1 w={w_b5} l={w_b5}
xb5g1tn vss b5t1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g5} nf=4 ad={0.145*w_g5} as={0.2175*w_g5} pd={w_g5+1.16} ps={1.5*w_g5+1.74} nrd={0.29/w_g5} nrs={0.29/w_g5} sa=0 sb=0 sd=0
xb5g1tp vddi b5t1 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g5} nf=16 ad={0.58*w_g5} as={0.6525*w_g5} pd={4*w_g5+4.64} ps={4.5*w_g5+5.22} nrd={0.0725/w_g5} nrs={0.0725/w_g5} sa=0 sb=0 sd=0
xb5g1bn vss b5b1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g5} nf=4 ad={0.145*w_g5} as={0.2175*w_g5} pd={w_g5+1.16} ps={1.5*w_g5+1.74} nrd={0.29/w_g5} nrs={0.29/w_g5} sa=0 sb=0 sd=0
xb5g1bp vddi b5b1 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g5} nf=16 ad={0.58*w_g5} as={0.6525*w_g5} pd={4*w_g5+4.64} ps={4.5*w_g5+5.22} nrd={0.0725/w_g5} nrs={0.0725/w_g5} sa=0 sb=0 sd=0
xb5g2tn vss b5t2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g5} nf=4 ad={0.145*w_g5} as={0.2175*w_g5} pd={w_g5+1.16} ps={1.5*w_g5+1.74} nrd={0.29/w_g5} nrs={0.29/w_g5} sa=0 sb=0 sd=0
xb5g2tp vddi b5t2 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g5} nf=16 ad={0.58*w_g5} as={0.6525*w_g5} pd={4*w_g5+4.64} ps={4.5*w_g5+5.22} nrd={0.0725/w_g5} nrs={0.0725/w_g5} sa=0 sb=0 sd=0
xb5g2bn vss b5b2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W={w_g5} nf=4 ad={0.145*w_g5} as={0.2175*w_g5} pd={w_g5+1.16} ps={1.5*w_g5+1.74} nrd={0.29/w_g5} nrs={0.29/w_g5} sa=0 sb=0 sd=0
xb5g2bp vddi b5b2 vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W={4*w_g5} nf=16 ad={0.58*w_g5} as={0.6525*w_g5} pd={4*w_g5+4.64} ps={4.5*w_g5+5.22} nrd={0.0725/w_g5} nrs={0.0725/w_g5} sa=0 sb=0 sd=0

* c2 and c4 banks float between nodes on each side too
xb2pu1 v1p v3p b2pt1 b2pb1 vcm conn connb park parkb vdd vss capsw
xb2nu1 v3n v1n b2nt1 b2nb1 vcm conn connb park parkb vdd vss capsw
xb2pc1 b2pt1 b2pb1 sky130_fd_pr__cap_mim_m3_1 w={w_b2} l={w_b2}
xb2nc1 b2nt1 b2nb1 sky130_fd_pr__cap_mim_m3_1 w={w_b2} l={w_b2}

xb4pu1 v3p outp b4pt1 b4pb1 vcm conn connb park parkb vdd vss capsw
xb4pu2 v3p outp b4pt2 b4pb2 vcm conn connb park parkb vdd vss capsw
xb4nu1 outn v3n b4nt1 b4nb1 vcm conn connb park parkb vdd vss capsw
xb4nu2 outn v3n b4nt2 b4nb2 vcm conn connb park parkb vdd vss capsw
xb4pc1 b4pt1 b4pb1 sky130_fd_pr__cap_mim_m3_1 w={w_b4} l={w_b4}
xb4pc2 b4pt2 b4pb2 sky130_fd_pr__cap_mim_m3_1 w={w_b4} l={w_b4}
xb4nc1 b4nt1 b4nb1 sky130_fd_pr__cap_mim_m3_1 w={w_b4} l={w_b4}
xb4nc2 b4nt2 b4nb2 sky130_fd_pr__cap_mim_m3_1 w={w_b4} l={w_b4}

.ends
