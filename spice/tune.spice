* eaout and pgate are one net at the top level; only the loop bench opens them

.subckt tune vdd vss iref vddi vcm eaout pgate
xmirrors iref vdd vss rtop rbot outp outn taila tailb eaout su mirrors
xrref rtop vcm rbot vss rref

* master: twelve gmcell units in parallel, each identical to a ladder cell,
* so the input offset's share of the forced gm falls by sqrt(12) (R12); one
* cmquad a unit keeps the outputs' common-mode load per unit as before.
* R_ref is 10 kOhm / 12 at 120 uA (V_R = 100 mV, each unit sees +-50 mV), the
* mirrors put +-60 uA (5 uA a unit) on the outputs, and R_L is 200 kOhm / 12,
* so A_pre, the output pole and the loop gain are those of one unit.
xmaster1 rtop rbot outp outn vddi vss gmcell
xmaster2 rtop rbot outp outn vddi vss gmcell
xmaster3 rtop rbot outp outn vddi vss gmcell
xmaster4 rtop rbot outp outn vddi vss gmcell
xmaster5 rtop rbot outp outn vddi vss gmcell
xmaster6 rtop rbot outp outn vddi vss gmcell
xmaster7 rtop rbot outp outn vddi vss gmcell
xmaster8 rtop rbot outp outn vddi vss gmcell
xmaster9 rtop rbot outp outn vddi vss gmcell
xmaster10 rtop rbot outp outn vddi vss gmcell
xmaster11 rtop rbot outp outn vddi vss gmcell
xmaster12 rtop rbot outp outn vddi vss gmcell
xquad1 outp outn vddi vss cmquad
xquad2 outp outn vddi vss cmquad
xquad3 outp outn vddi vss cmquad
xquad4 outp outn vddi vss cmquad
xquad5 outp outn vddi vss cmquad
xquad6 outp outn vddi vss cmquad
xquad7 outp outn vddi vss cmquad
xquad8 outp outn vddi vss cmquad
xquad9 outp outn vddi vss cmquad
xquad10 outp outn vddi vss cmquad
xquad11 outp outn vddi vss cmquad
xquad12 outp outn vddi vss cmquad
xrl outp outn vss rl

* outp above outn means gm is high, so the gate must rise
xerramp outp outn eaout taila tailb vss erramp
xpass pgate vddi vdd vss su passdev
xvcm vcm vddi vss vcmgen
.ends
