* fifth-order elliptic gm-c ladder: eleven cells, a cmquad a node, switched banks,
* switched loss cancellation at x2, v3 and x4, switched lag at the gyrators' inputs
* element sizes and the banks come from caps.spice, written by scripts/caps.tcl

.subckt ladder inp inn outp outn v1p v1n vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss

* input termination and input cell
xterm inp inn vddi vss cmterm
xota1 inp inn v1p v1n vddi vss gmin

* source termination: OTA2 is drawn in the core, beside the master

* 1 mhz range only: a series resistor at each gyrator cell's input restores the
* lag that cancels node loss, which halves again from the 2 mhz range; it adds
* no dc conductance, and a bypass gate shorts it in the other ranges
xlag3ap v1p g3ap connv connvb vdd vss lag
xlag3an v1n g3an connv connvb vdd vss lag
xlag3bp v3p g3bp connv connvb vdd vss lag
xlag3bn v3n g3bn connv connvb vdd vss lag
xlag4ap x2p g4ap connv connvb vdd vss lag
xlag4an x2n g4an connv connvb vdd vss lag
xlag4bp x2p g4bp connv connvb vdd vss lag
xlag4bn x2n g4bn connv connvb vdd vss lag
xlag5ap v3p g5ap connv connvb vdd vss lag
xlag5an v3n g5an connv connvb vdd vss lag
xlag5bp outp g5bp connv connvb vdd vss lag
xlag5bn outn g5bn connv connvb vdd vss lag
xlag6ap x4p g6ap connv connvb vdd vss lag
xlag6an x4n g6an connv connvb vdd vss lag
xlag6bp x4p g6bp connv connvb vdd vss lag
xlag6bn x4n g6bn connv connvb vdd vss lag

* first gyrator, L2
xota3a g3ap g3an x2p x2n vddi vss gmcell
xota3b g3bp g3bn x2n x2p vddi vss gmcell
xota4a g4ap g4an v1n v1p vddi vss gmcell
xota4b g4bp g4bn v3p v3n vddi vss gmcell

* second gyrator, L4
xota5a g5ap g5an x4p x4n vddi vss gmcell
xota5b g5bp g5bn x4n x4p vddi vss gmcell
xota6a g6ap g6an v3n v3p vddi vss gmcell
xota6b g6bp g6bn outp outn vddi vss gmcell

* load termination: OTA7 is drawn in the core, beside the master

* output common mode, one quad a node
xcm1 v1p v1n vddi vss cmquad
xcm2 x2p x2n vddi vss cmquadx
xcm3 v3p v3n vddi vss cmquadx
xcm4 x4p x4n vddi vss cmquadx
xcm5 outp outn vddi vss cmquad

* both low ranges, switched with bank A: -0.01 gm a node takes back part of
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

* banks A (both low ranges) and B (1 mhz range): switch units with mim pairs and
* lvt gates on both plates (n 1 : p 4, L = 1 um, at vcm against vss and vddi like
* the cells' inputs), so that each bank's mix of mim and mos is its node's and the
* ratio of the ranges holds over the mim corner and temperature (caps.tcl)
xbanks v1p v1n x2p x2n v3p v3n x4p x4n outp outn vddi vcm conn connb park parkb
+ connv connvb parkv parkvb vdd vss banks

.ends
