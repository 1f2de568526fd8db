* baregm_core: the part of the filter that is drawn (layout/core.tcl)
* the master transconductor with its cmquad and R_L, R_ref with dummies, the
* error amplifier, the pass device with its start-up path and decoupling, and
* the ladder's two terminating cells OTA2 and OTA7 in one row with the master
* eaout and pgate are one net at the top level; only the loop bench opens them

.subckt baregm_core vdd vss vddi vcm rtop rbot mop mon taila tailb eaout pgate su v1p v1n outp outn
xrref rtop vcm rbot vss rref

* master, its own cmquad and the load that sets A_pre
xmaster1 rtop rbot mop mon vddi vss gmcell
xquad1 mop mon vddi vss cmquad
xrl mop mon vss rl

* mop above mon means gm is high, so the gate must rise
xerramp mop mon eaout taila tailb vss erramp
xpass pgate vddi vdd vss su passdev

* the ladder's source and load terminations, beside the master
xota2 v1p v1n v1n v1p vddi vss gmcell
xota7 outp outn outn outp vddi vss gmcell
.ends
