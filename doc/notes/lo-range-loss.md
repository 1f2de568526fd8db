# ladder: ripple of the 2 MHz range

With every node's loss at about 1/31 of gm (main and injection inverters of two cells at gm/gds of 133, plus the cmquad), the first ladder with an ideal 1.176 V rail gave 0.74 dB of ripple at 4 MHz and 1.11 dB at 2 MHz (tt, schematic). In both ranges the gain fell towards the edge, so loss and not peaking set the figure.

The transcapacitance of the 2 um devices delays each cell's current by 0.76 degrees at 4 MHz (tb/gmcell.sp). In a gyrator the two lags act as a negative series resistance that cancels most of the inductors' loss in the 4 MHz range. The lag is half as large at 2 MHz, while the loss, as a share of each element's reactance at the edge, is the same in both ranges, so the 2 MHz range drooped more.

The fix is a cross-pair excess in the cmquads of X2, V3 and X4 (cmquadx): cross inverters 4% wider than the diodes cancel about 1 uS, a third of the node's loss, as the plan allows. The master's quad and those of V1 and V5, which sit on the terminations, have none. Ripple became 0.39 dB and 0.82 dB at tt. tb/nodeg.sp shows every node's net conductance is still positive.

At the corners, 2 um still drooped to 1.18 dB in the 2 MHz range at ff_hot, where the rail is 0.93 V and gm/gds is lowest. Devices of 2.5 um held ff_hot at 0.68 dB but peaked to 1.03 dB in the 4 MHz range at ss_cold, where the edge rises to 5.4 MHz and the lag with it. L_main is therefore 2.25 um, with every unit widened in proportion: the ripple is at most 0.60 dB (4 MHz range, ss_cold) and 0.92 dB (2 MHz range, ff_hot).

The 2 MHz range got loss cancellation of its own later: doc/notes/lo-range-cancel.md.
