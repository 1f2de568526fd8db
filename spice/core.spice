* baregm_core: the part of the filter that is drawn (layout/core.tcl)
* the master transconductor with its cmquad and R_L, R_ref with dummies, the
* error amplifier, the pass device with its driver, start-up path and decoupling, and
* the ladder's two terminating cells OTA2 and OTA7 in one row with the master
* eaout and pgate are one net at the top level; only the loop bench opens them

.subckt baregm_core vdd vss vddi vcm rtop rbot mop mon taila tailb eaout pgate su v1p v1n outp outn
xrref rtop vcm rbot vss rref

* master: twelve gmcell units in parallel, one cmquad a unit, so that their
* offsets add as sqrt(12) against twelve times the forced current (R12);
* R_L across the outputs sets A_pre
xmaster1 rtop rbot mop mon vddi vss gmcell
xmaster2 rtop rbot mop mon vddi vss gmcell
xmaster3 rtop rbot mop mon vddi vss gmcell
xmaster4 rtop rbot mop mon vddi vss gmcell
xmaster5 rtop rbot mop mon vddi vss gmcell
xmaster6 rtop rbot mop mon vddi vss gmcell
xmaster7 rtop rbot mop mon vddi vss gmcell
xmaster8 rtop rbot mop mon vddi vss gmcell
xmaster9 rtop rbot mop mon vddi vss gmcell
xmaster10 rtop rbot mop mon vddi vss gmcell
xmaster11 rtop rbot mop mon vddi vss gmcell
xmaster12 rtop rbot mop mon vddi vss gmcell
xquad1 mop mon vddi vss cmquad
xquad2 mop mon vddi vss cmquad
xquad3 mop mon vddi vss cmquad
xquad4 mop mon vddi vss cmquad
xquad5 mop mon vddi vss cmquad
xquad6 mop mon vddi vss cmquad
xquad7 mop mon vddi vss cmquad
xquad8 mop mon vddi vss cmquad
xquad9 mop mon vddi vss cmquad
xquad10 mop mon vddi vss cmquad
xquad11 mop mon vddi vss cmquad
xquad12 mop mon vddi vss cmquad
xrl mop mon vss rl

* mop above mon means gm is high, so the driver must sink less and the
* pass gate rise: mon is the amplifier's non-inverting input
xerramp mon mop eaout taila tailb vss erramp
xpass pgate vddi vdd vss su passdev

* the ladder's source and load terminations, beside the master
xota2 v1p v1n v1n v1p vddi vss gmcell
xota7 outp outn outn outp vddi vss gmcell
.ends
