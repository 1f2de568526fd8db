# Range ratio at the ends of supply and temperature (R11)

## Failure
The drift bench (tb/drift.sp, signoff sim at tt, ss_cold and ff_hot, schematic
with the extracted core) prints the ratio of the two ranges' edges at each end
of supply and temperature. The project's row range_ratio_drift (1.96 to 2.04)
first read:

| corner | -40 C, 1.62 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.98 V | 27 C, 1.8 V |
|---|---|---|---|---|---|
| tt | 2.0092 | 2.0092 | 1.9908 | 1.9904 | 1.996 |
| ss_cold | 1.9730 | 1.9728 | 1.9512 | 1.9506 | 1.9571 |
| ff_hot | 2.0400 | 2.0400 | 2.0249 | 2.0247 | 2.0291 |

Four points missed: ss_cold at 85 C (1.951) and ff_hot at -40 C (2.040 at
the edge of the window). With the 2 MHz range's cancel cells and the stronger
cmterm the same run read 1.9605 (ss_cold, 85 C, 1.98 V) to 2.0388 (ff_hot,
-40 C), inside the window by 0.0005 and 0.0012, with a spread of 0.078
against a window of 0.08; the crossings read 1.947 to 2.050.

## Cause
The 2 MHz range doubles each node's capacitance with MIM banks, but 1.5 to
2.5 pF of each node is the gate and junction capacitance of the cells (and
the 1 pF load at V5). That share follows process and temperature, the MIM
share follows only the MIM corner, so the ratio C_lo/C_hi = 1 + C_bank/(C_mim +
C_mos) moves with the MOS share. Supply barely moves it (the loop holds VDDI's
bias point). Temperature moves it by about 0.015, the MIM corner (-12% at
ss_cold, +12% at ff_hot) by about 0.065.

## Analysis
Let a node be M of MIM and F of fixed capacitance, and its bank B_m of MIM
and B_f of MOS, with B_m + B_f = k (M + F). For a relative move d of the MIM,

    d(C_lo/C_hi)/d = (k - B_f/F) F / (M + F)

and the same holds for a move of the MOS share with the signs swapped. The
ratio stays at 1 + k when B_f = k F: the bank must hold the node's own share
of MOS, about 1.3 to 1.9 pF a side, not a fraction of it. A pure MIM bank
(B_f only the switches' channels, about 0.1 pF) has a sensitivity of about
0.35 to the MIM corner, which is the 0.065 seen above.

The MOS must track the cells' inputs and quads. A bench on the tuned rail at
the three corners and -40, 27 and 85 C (scratch deck, not kept) compared a
gmcell input, a cmquadx and candidate gate loads, each biased at vcm against
vss and vddi:

| load (per side) | tt -40 C | tt 85 C | ss_cold 27 C | ss_cold 85 C | ff_hot -40 C | ff_hot 85 C |
|---|---|---|---|---|---|---|
| node's cells (2 inputs, 2 outputs, quad) | -6.2% | +3.2% | +2.9% | +6.2% | -7.5% | +1.2% |
| lvt gates n 1 : p 4, L = 1 um | -6.9% | +3.4% | +2.8% | +6.7% | -7.4% | +1.6% |
| the same at L = 2.25 um | -8.3% | +4.2% | +3.4% | +7.8% | -7.7% | +1.8% |

(change against tt, 27 C). The L = 1 um pair tracks within 1%, and its Q is
above 3000 at 1 MHz, so it adds no loss to the 2 MHz range.

The 1 pF load at V5 follows neither: counted as MOS, V5's bank overshoots by
about 1.8% at the temperature ends; counted as MIM, it misses by about 3% at
the MIM corners. Half of it is counted as MOS, which balances the two.

## Fix
Each bank unit of V1, X2, V3, X4 and V5 carries lvt gates on both of its
plates, behind its switch (spice/ladder.spice): n W : p W = 1 : 4 at
L = 1 um, sources, drains and bodies on vss and vddi, the gate on the plate,
which sits at vcm both connected and parked. scripts/caps.tcl sizes them from
tb/nodecap.sp (gateload_ff, 50.0 fF for 2 + 8 um at tt) so that the bank's
MOS, with the switches' and the cancel cell's connected channels, is the trim
times the node's fixed share, and takes the gates from the unit's MIM. The
floating banks of C2 and C4 stay pure MIM, like their nodes. The gates come to
0.32 to 0.94 pF a unit and side (n 12.6 to 37.5 um wide). The parked gates
hang behind the open switches, so the 4 MHz range is unchanged.

## Attempts
1. Gates as above, bank trim kept at 1.7% (tb/drift.sp and tb/ac.sp, signoff
   sim at tt, ss_cold, ff_hot, schematic with the extracted core): the ratio
   reads 2.0017 to 2.0132 over the twelve ends and 2.0021 to 2.0082 at 1.8 V,
   27 C (ac); the spread falls from 0.078 to 0.012. The centre, 2.0075, sat
   high, because the gates that replaced MIM in the banks no longer counted
   the trim twice.
2. Bank trim 2.4% (scripts/caps.tcl), which centres the ratio. Figures below.

## Result (attempt 2)
Schematic with the extracted core, signoff sim, nominal unless samples are
named:

| run | figure |
|---|---|
| drift, tt, ss_cold, ff_hot, 12 ends | range_ratio_drift 1.9947 (tt, -40 C, 1.98 V) to 2.0061 (ss_cold, 85 C, 1.62 V) |
| drift, crossings ss_85, ff_m40, ss_cold_phigh, ff_hot_plow (scratch configuration), 16 ends | 1.9902 (ss_cold_phigh, -40 C) to 2.0099 (ff_hot_plow, 85 C, 1.62 V) |
| ac, tt, ss_cold, ff_hot | range_ratio 1.9950 to 2.0011; 8 samples each 1.9928 to 2.0021 |
| ac, tt | edge_lo 1.988 MHz (8 samples 1.924 to 2.051); edge_hi 3.977 MHz, unchanged |
| ac, 3 corners | ripple_lo 0.629 dB worst (ff_hot); 8 samples each at most 0.735 dB (ff_hot) |
| ac, 3 corners | stop_lo 44.20 dB worst (ff_hot) |
| nodeg, 3 corners, nominal and 8 samples | node_loss_min 0.0124 (ss_cold), smallest sample 0.0069 (ss_cold) |
| range, 3 corners | no overlap, gap 1.82 ns or more, gates within 0.12 mV of their rails |
| drift, 3 corners | edge_drift 4.58% worst (ss_cold, -40 C, 1.62 V) |
| cm, 3 corners, nominal and 8 samples | cm_step 0.105 dB, samples at most 0.112 dB (ff_hot), both ranges |
| tone, 3 corners | rejection at twice the edge 53.1 dB worst (ff_hot, 2 MHz range) |
| startup, 3 corners | start-up 19.8 us worst (ff_hot), 0.43 mA |
| loop (baregm.toml and core.toml), 3 corners | phase margin 78.2 deg or more, gain margin 33.3 dB or more |

The temperature term is now slightly overcompensated (-0.006 at -40 C, +0.004
at 85 C), mostly from the half of V5's load counted as MOS; the MIM corner
term is gone (1.995 to 2.002 at 1.8 V, 27 C over the three corners).
