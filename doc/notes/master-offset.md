# tuning loop: the master's own offset and chord error

The loop holds the master's chord gm over +-50 mV to 1/R_ref within 0.2% at the three corners, and a slave's small-signal gm at vcm lands 0.46 to 0.49% low, which is the chord error of the 100 mV V_R. Two effects of the master gmcell itself are larger than the loop's own errors, and neither is fixed in the loop.

Mismatch. With mismatch in the master gmcell as well, the slave's gm spreads by 1.9 to 2.5% (one sigma, two sets of 30 seeds at tt), against 0.36% from the loop's own devices. The master's input offset, about 1.2 mV, adds to the 50 mV that each main inverter sees, so it goes straight into the forced gm.

Cold corners. The chord error grows as the inverters move towards weak inversion. At ff with -40 C and 1.98 V (resistors and capacitors high) the slave's gm is 2.4% low, of which 0.35% is the loop, and at ss with -40 C and high resistors it is 2.3% low. The hot corners are within 0.1%.

Either needs a change of the plan. A larger V_R divides the offset's share but raises the chord error with its square. A master of several gmcells in parallel, with its output mirrors scaled to match, divides the offset by the square root of their number at about 20 uA a cell. A mirror ratio 1% above one would centre the chord error over the corners.

## A master of twelve units

Cause. The master was one gmcell, so its own input offset (about 1.2 mV rms, mostly the main and injection inverters of the unit) stood in full against the 50 mV a side that it is forced at. The rail moves 0.38% of gm a millivolt (tb/tune_op.sp, 30 samples at tt: the slave's gm against VDDI), and VDDI spread 6.3 mV (one sigma), which is 2.4% of gm. The first cut's ac bench read edge_hi from 3.915 to 4.089 MHz over 8 samples at tt (1.6%) and 5.18 to 5.71 MHz over 16 at ss_cold (2.8%).

Fix. The master is N gmcell units in parallel, each the ladder's own cell, with one cmquad a unit. R_ref is N parallel 5 kOhm units a half, between dummies, at N x 10 uA, so V_R stays 100 mV and each unit still sees +-50 mV. The output mirrors are N units of 5 uA a side, the R_ref mirrors 2N units a side, all the first cut's device sizes. R_L is N parallel strings of 2 x 100 kOhm. Each unit's current, A_pre, the master's output pole and the loop gain are those of the one-unit master. The offsets of the N units add as sqrt(N) against N times the forced current, so their share falls by sqrt(N).

What stays is the error amplifier's offset (about 2 to 3 mV rms over 30 samples, 0.12% of gm a millivolt: 0.25 to 0.35%), which R_L / N does not divide, since A_pre is held, plus the ladder's own cells and capacitors. Doubling R_L would halve the amplifier's share but double the loop gain and halve the master's output pole; its share is a tenth of the variance at N = 12, so the loop is left as designed.

Choice of N, from the schematic, 30 fixed-seed samples at tt (tb/tune_op.sp for VDDI, tb/ac.sp for the edge):

| N | VDDI sigma | edge_hi sigma | edge_lo sigma | supply current at tt |
|---|---|---|---|---|
| 1 (first cut) | 6.32 mV | 1.6% (8 samples) | 1.7% (8 samples) | 0.38 mA |
| 4 | 3.46 mV | 1.37% | 1.40% | |
| 8 | 2.79 mV | 1.11% | 1.13% | |
| 12 | 2.21 mV | 0.96% | 0.95% | 0.86 mA |

A fit of the edge variance to a/N + b over N = 4, 8 and 12 gives a master share of 2.4%/sqrt(N) and about 0.67% that no N removes (the amplifier, the ladder's cells and capacitors). Four units leave 1.37%, eight 1.11%; twelve are the fewest that bring edge_hi under 1% at tt, and sixteen would gain only to about 0.9% for another 0.17 mA and four more units in the core's row. Each unit costs about 43 uA at tt: about 23 uA for the gmcell and its quad on VDDI, and 20 uA for R_ref and the output mirrors. The core's row holds the twelve master units interleaved with OTA2's and OTA7's units, each one gmcell.

Spread with the twelve-unit master, from `make spread` (tb/ac.sp on the schematic, 30 fixed-seed samples a corner):

| corner | edge_hi mean | edge_hi sigma | edge_hi min to max | edge_lo mean | edge_lo sigma | edge_lo min to max |
|---|---|---|---|---|---|---|
| tt | 4.0061 MHz | 0.96% | 3.9248 to 4.0899 MHz | 2.0075 MHz | 0.95% | 1.9679 to 2.0497 MHz |
| ss_cold | 5.4151 MHz | 1.00% | 5.3092 to 5.5348 MHz | 2.7454 MHz | 1.00% | 2.6925 to 2.8064 MHz |

At ss_cold the edge sits near 5.4 MHz by design (passives low; the edge rows hold at tt only), and its spread fell from 2.8% to 1.0%.

The loop keeps its operating point at every corner (tb/tune_op.sp, nominal): VDDI 1.1727 V at tt, 1.4211 V at ss_cold and 0.9314 V at ff_hot, A_pre 3.23, 3.06 and 3.42, as with one unit. At ss_cold the rail's headroom at the pass device, VDD - VDDI, is 0.199 V, as before, and the pass gate sits at 0.62 V (0.74 V with one unit), so the pass device has room left for the larger current. The supply current (tb/startup.sp) is 0.855 mA at tt, 0.890 mA at ss_cold and 0.783 mA at ff_hot, against 0.38 mA at tt for the first cut and a limit of 1.8 mA. Loop margins (tb/loop.sp) are 80.4 deg and 35.5 dB at tt, 83.8 deg and 40.2 dB at ss_cold and 83.0 deg and 34.4 dB at ff_hot; start-up (tb/startup.sp) takes 15.1, 11.9 and 20.6 us.

Open: the edge drift at ff_hot grew from 3.69% (first cut) to 4.80% at 85 C and 1.98 V, and from 3.02% to 4.77% at -40 C and 1.62 V, inside the 10% row. tt and ss_cold stay at 4.34% and 4.27%. A likely cause is R_ref's midpoint: its top and bottom mirrors now carry 120 uA each, and any systematic difference between the p and n mirrors over temperature and supply flows into vcm twelve times larger, which moves vcm off the ladder's trip point. Keeping R_ref at 10 kOhm and 10 uA, with only the output mirrors scaled, would remove it; it is not yet simulated.

With the core drawn (the twelve units interleaved between OTA2 and OTA7) and every bench on its extracted netlist, `make spread` after the CI run of commit 2d93e59 reads edge_hi 3.961 MHz mean, 0.92% one sigma, 3.882 to 4.026 MHz at tt, and 0.94% at ss_cold (doc/crossings.md).

With the 1 MHz range and the new regulator, `make spread` at commit 78b640b (extracted core, 30 samples a corner) reads:

| corner | edge_hi mean | sigma | edge_lo sigma | edge_vlo mean | edge_vlo sigma | edge_vlo min to max |
|---|---|---|---|---|---|---|
| tt | 3.9762 MHz | 0.85% | 0.86% | 0.9940 MHz | 0.88% | 0.9710 to 1.0071 MHz |
| ss_cold | 5.3268 MHz | 0.90% | 0.90% | 1.3400 MHz | 0.91% | 1.3112 to 1.3618 MHz |

The 1 MHz range spreads as the other two, since its banks add capacitance in the same ratio at every node and the same loop sets every gm.
