* eaout and pgate are one net at the top level; only the loop bench opens them

.subckt tune vdd vss iref vddi vcm eaout pgate
xmirrors iref vdd vss rtop rbot outp outn taila tailb eaout su mirrors
xrref rtop vcm rbot vss rref

* master, its own cmquad and the load that sets A_pre
xmaster rtop rbot outp outn vddi vss gmcell
xquad outp outn vddi vss cmquad
xrl outp outn vss rl

* outp above outn means gm is high, so the gate must rise
xerramp outp outn eaout taila tailb vss erramp
xpass pgate vddi vdd vss su passdev
xvcm vcm vddi vss vcmgen
.ends
