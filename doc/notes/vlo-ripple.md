# ladder: the lag of the 1 MHz range

The phase lag of the cells' long devices acts as a negative resistance in the gyrators and cancels most of the nodes' loss in the 4 MHz range (0.94 deg of gm at 4 MHz, tt). It scales with frequency, so it halves in the 2 MHz range, where the cancel cells take back 0.01 gm of loss (doc/notes/lo-range-cancel.md), and halves again in the 1 MHz range. More loss cancellation there would push the smallest mismatch samples of node conductance, 0.0041 gm at ss_cold in the 2 MHz range, below zero and bring back a latch. The 1 MHz range restores the lag instead.

## Lag cell

cells/lag.sch sits in front of each gyrator cell's inputs (OTA3a/b to OTA6a/b, eight cells, 16 resistors). Each side is a res_high_po of W = 1.41 um and L = 9 um, 2.30 kOhm, in series with the gmcell's 0.285 pF input. In the 1 MHz range that adds 0.24 deg of lag at 1 MHz, so the gm's lag is about 0.47 deg there, as in the 2 MHz range at 2 MHz. The resistor carries no DC current, so it adds no conductance to any node and tb/nodeg.sp reads the same net conductance in the 2 MHz and 1 MHz ranges.

An nfet_01v8_lvt of 40 um at L = 0.15 um (with a 4 um lvt p device at L = 0.35 um, weak at the trip point) bypasses each resistor in the 4 and 2 MHz ranges. Its gate is connvb, so it opens with bank B. Its on-resistance still adds lag in the other ranges, and its channel and junctions load the node by 95 fF a side (tb/nodecap.sp, counted in scripts/caps.tcl).

| 4 MHz range at ss_cold (ac, no mismatch) | ripple_hi |
|---|---|
| before the lag cells | 0.600 dB |
| bypass 20 um | 0.666 dB |
| bypass 40 um | 0.630 dB |

The 40 um bypass leaves 0.03 dB of the ripple budget's 0.05 dB for switches. At tt the 4 MHz ripple moves from 0.407 to 0.423 dB and the 2 MHz ripple from 0.261 to 0.263 dB.

## Results

tb/ac.sp, no mismatch, schematic with the drawn core extracted: ripple_vlo is 0.261 dB at tt, 0.317 dB at ss_cold and 0.615 dB at ff_hot, against 0.263, 0.283 and 0.628 dB in the 2 MHz range.

tb/nodeg.sp now reads all three ranges. At tt the smallest net conductance is 0.0151 gm (2 MHz and 1 MHz ranges, X2), and over eight samples at tt 0.0106 gm.
