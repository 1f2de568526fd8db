# tuning loop: the master saw another common mode than the slaves

With the loop closed, the 4 MHz edge at tt came out 3.885 MHz, 2.9% low, although the master's gm was within 0.5% of 1/R_ref (tb/tune_op.sp). The first vcmgen was a replica of the gmcell's unit inverter, which trips at 0.584 V, while the ladder's nodes settle at a cmquad's trip point, 0.560 V. The master's inputs sit on R_ref's midpoint at vcm, so the master was tuned 24 mV above the slaves' input common mode, and the cell's gm rises with its input common mode because its nmos and pmos are not exactly balanced.

vcmgen is now eight cmquad inverters in parallel, diode connected, so vcm follows the trip point that the ladder's nodes have over the corners. The edge became 3.96 MHz at L = 2 um and 3.99 MHz in the final cell.
