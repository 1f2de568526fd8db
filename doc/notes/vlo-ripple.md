# ladder: the lag of the 1 MHz range

The phase lag of the cells' long devices acts as a negative resistance in the gyrators and cancels most of the nodes' loss in the 4 MHz range (0.94 deg of gm at 4 MHz, tt). It scales with frequency, so it halves in the 2 MHz range, where the cancel cells take back 0.01 gm of loss (doc/notes/lo-range-cancel.md), and halves again in the 1 MHz range. More loss cancellation there would push the smallest mismatch samples of node conductance below zero and bring back a latch. The 1 MHz range restores the lag instead.

## Lag cell

cells/lag.sch sits in front of each input of the gyrator cells OTA3a/b to OTA6a/b, one for each side, 16 in all. Each is a res_high_po of W = 1.41 um and L = 14 um, 3.4 kOhm, in series with the gmcell's 0.285 pF input, which adds 0.35 deg of lag at 1 MHz in the 1 MHz range. The resistor carries no DC current, so it adds no conductance to any node, and tb/nodeg.sp reads the same net conductance in the 2 MHz and 1 MHz ranges.

An nfet_01v8_lvt of 40 um at L = 0.15 um (with a 4 um lvt p device at L = 0.35 um, weak at the trip point) bypasses the resistor in the 4 and 2 MHz ranges. Its gate is connvb, so it opens with bank B. Its on-resistance still adds lag in the other ranges, and its channel and junctions load the node by 96 fF a side (tb/nodecap.sp, counted in scripts/caps.tcl).

## Sizing

The first cut restored the 2 MHz range's lag exactly: 2.3 kOhm (L = 9 um) gives 0.24 deg at 1 MHz, so the gm lags about 0.47 deg, as in the 2 MHz range at 2 MHz, and the 1 MHz ripple followed the 2 MHz one at every corner. That leaves the 1 MHz range with the 2 MHz range's balance, drooping at ff_hot where the loss is highest (G/gm 0.025 against 0.012 at ss_cold). 3.4 kOhm moves it to the middle: the ripple rises at ss_cold, where the nodes peak, and falls at ff_hot. The extra lag raises the 1 MHz edge about 0.5% against the 2 MHz one, so bank B is 1% large (scripts/caps.tcl, vlo_trim).

| tb/ac.sp, no mismatch | tt | ss_cold | ff_hot |
|---|---|---|---|
| ripple_vlo, 2.3 kOhm, bank B trim 1.000 | 0.261 dB | 0.317 dB | 0.615 dB |
| ripple_vlo, 3.4 kOhm, bank B trim 1.000 | 0.352 dB | 0.487 dB | 0.491 dB |
| ripple_vlo, 3.4 kOhm, bank B trim 1.010 | 0.348 dB | 0.483 dB | 0.494 dB |
| 2 MHz over 1 MHz edge, 2.3 kOhm, trim 1.000 | 1.997 | 1.992 | 1.999 |
| 2 MHz over 1 MHz edge, 3.4 kOhm, trim 1.000 | 1.990 | 1.986 | 1.993 |
| 2 MHz over 1 MHz edge, 3.4 kOhm, trim 1.010 | 2.000 | 1.996 | 2.003 |

With eight mismatch samples the 1 MHz ripple read 0.539 to 0.907 dB at ff_hot with 2.3 kOhm and 0.414 to 0.795 dB with 3.4 kOhm (the same samples). At ss_cold the spread is small: 0.238 to 0.330 dB with 2.3 kOhm and 0.326 to 0.478 dB with 3.4 kOhm. At tt it is 0.265 to 0.355 dB with 3.4 kOhm.

The bypass gate's on-resistance adds lag in the other ranges, which peaks the 4 MHz range at ss_cold:

| 4 MHz range at ss_cold (ac, no mismatch) | ripple_hi |
|---|---|
| before the lag cells | 0.600 dB |
| bypass 20 um | 0.666 dB |
| bypass 40 um | 0.630 dB |

The 40 um bypass takes 0.03 dB of the ripple budget's 0.05 dB for switches. At tt the 4 MHz ripple moves from 0.407 to 0.423 dB and the 2 MHz ripple from 0.261 to 0.263 dB.

## Mismatch samples at ff_hot

The ripple of the 2 MHz range at ff_hot read 0.654 to 0.755 dB over eight samples before the 1 MHz range was built and 0.556 to 0.905 dB after it, with its nominal figure unchanged (0.633 and 0.628 dB). The fixed seeds draw each device's mismatch in netlist order, so the 60 bank units and 16 lag cells change every sample's draws. tb/nodeg.sp with the same samples at ff_hot reads the 2 MHz range's X2 at G/gm 0.0343 in sample 6, the highest of the eight, where all three ranges have their highest ripple (0.727, 0.905 and 0.795 dB), and 0.0225 in sample 5, where they have their lowest. The spread follows the quads' mismatch of node conductance (one sigma 0.0047 gm), not the new parts, and the earlier samples happened to lie close together.

## Node conductance

tb/nodeg.sp reads all three ranges. Smallest net conductance over gm of X2, V3 and X4:

| Corner | 4 MHz | 2 MHz and 1 MHz | 8 samples, smallest |
|---|---|---|---|
| tt | 0.0253 | 0.0151 | 0.0106 |
| ss_cold | 0.0221 | 0.0124 | 0.0080 |
| ff_hot | 0.0358 | 0.0252 | 0.0196 |

The first lag cell held both sides of a gyrator input. The model bench traces each gyrator input through the ladder to the one node it starts from, and a cell with both sides reached both nodes, so the bench stopped. The cell now holds one side, and each gyrator cell has two. The devices and their order in the netlist are as before.
