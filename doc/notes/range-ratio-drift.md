# Range ratio at the ends of supply and temperature (R11)

## Failure
The drift bench (tb/drift.sp, schematic, signoff sim at tt, ss_cold and ff_hot)
now prints the ratio of the two ranges' edges at each end of supply and
temperature. The project's row range_ratio_drift (1.96 to 2.04) reads:

| corner | -40 C, 1.62 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.98 V | 27 C, 1.8 V |
|---|---|---|---|---|---|
| tt | 2.0092 | 2.0092 | 1.9908 | 1.9904 | 1.996 |
| ss_cold | 1.9730 | 1.9728 | 1.9512 | 1.9506 | 1.9571 |
| ff_hot | 2.0400 | 2.0400 | 2.0249 | 2.0247 | 2.0291 |

Four points miss: ss_cold at 85 C (1.951) and ff_hot at -40 C (2.040 at
the edge of the window).

## Cause
The 2 MHz range doubles each node's capacitance with MIM banks, but 1.5 to
2.5 pF of each node is the gate and junction capacitance of the cells. That
share follows process and temperature, the MIM share follows only the MIM
corner, so the ratio C_lo/C_hi = 1 + C_bank/(C_mim + C_mos) moves with the
MOS share. Supply barely moves it (the loop holds VDDI's bias point);
temperature moves it by about 0.02 and the process and passive corners by
about 0.07. The whole spread, 0.09, is wider than what a retrim of the
banks can centre in a window 0.08 wide.

## Fix, not made yet
Give each bank unit a share of MOS gate load behind its switch, so that the
bank tracks the node's mix of MIM and MOS, or shrink the fixed MOS share.
Both change every node's capacitance and need `make caps` and the whole
ac set again. The row stays on signoff/pending with its best figure until
that is done.
