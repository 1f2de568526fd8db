# ladder: bank B and the range driver's second pair (1 MHz range)

The 1 MHz range connects a bank B on every node together with bank A, so that each node is four times its 4 MHz value. `range_vlo` selects it whatever `range_lo` is. The gm of the cells does not change, and the same tuning loop serves all three ranges.

## Range driver

cells/rangedrv.sch has two static break-before-make pairs on VDD, with no clock and one DC solution. The first pair (conn, connb, park, parkb) switches bank A and the cancel cells. Its input is now a NOR of both pins (series p devices 1.68 um, parallel n devices 0.42 um), so bank A is connected in the 2 MHz and 1 MHz ranges. The second pair (connv, connvb, parkv, parkvb) is a copy of the first on `range_vlo`. Its drivers are scaled for 40 bank units and the 16 bypass gates of the lag cells (doc/notes/vlo-ripple.md): connv 24 um and 8 um for about 4 pF, connvb 8 um and 4 um for about 1.7 pF, parkv 2 um and 1 um.

tb/range.sp drives the driver into the ladder's real banks (the `banks` subcircuit of spice/caps.spice, 60 units with their nodes held at vcm), the three cancel cells and the sixteen lag cells. range_lo is high from 20 to 220 ns and range_vlo from 120 to 320 ns and again from 420 ns, so each pair toggles both ways and the pins pass through every combination. The operating points cover the four combinations. scripts/range_post.tcl judges each pair against its own select level (range_lo or range_vlo for the first pair, range_vlo for the second), adds the overlaps of both pairs and takes the smallest gap and the longest settling over both.

| Figure (range bench, schematic) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Overlap, both pairs | 0 ns | 0 ns | 0 ns | 0 ns |
| Smallest break-before-make gap, first pair | 2.11 ns | 2.91 ns | 1.73 ns | 0.5 ns |
| Smallest break-before-make gap, second pair | 2.46 ns | 3.17 ns | 2.08 ns | 0.5 ns |
| Settling within 50 mV of the rail | 6.8 ns | 8.9 ns | 5.7 ns | |
| Gate distance from its rail, four pin combinations | 0 mV | 0 mV | 0.12 mV | 50 mV |

## Bank sizes

scripts/caps.tcl sizes bank B of each node as the trim times the whole 2 MHz node (base, fixed capacitance and bank A), with its MIM and MOS in the node's own proportions: its gate loads are the trim times the tracked MOS of the 2 MHz node less its switches' connected excess. The trim is 1.010: the lag resistors raise the 1 MHz edge about 0.5% against the 2 MHz one. Bank B has twice as many units as bank A (6, 6, 8, 4 and 4 on V1 to V5, 2 and 4 a side on C2 and C4), so its units are the size of bank A's. scripts/banks.tcl writes both banks as the subcircuit `banks` into spice/caps.spice, with bank A's instances named as before (xb1u1 ...) and bank B's as xbv1u1 ....

Bank B's parked switches and the lag cells (96 fF a side each, tb/nodecap.sp) enter every node's fixed capacitance. V5 is the tightest node: 2.768 pF fixed of its 3.981 pF, which leaves 1.21 pF of MIM.

## Results

tb/ac.sp at the three corners, schematic with the drawn core extracted, eight mismatch samples at each corner (lag resistors of 3.4 kOhm, bank B trim 1.010, doc/notes/vlo-ripple.md):

| Corner | edge_vlo | ripple_vlo | ripple_vlo, 8 samples | stop_vlo | 2 MHz over 1 MHz edge |
|---|---|---|---|---|---|
| tt | 0.994 MHz (0.983 to 1.012 in 8 samples) | 0.348 dB | 0.265 to 0.355 dB | 46.2 dB | 2.000 |
| ss_cold | 1.339 MHz | 0.483 dB | 0.326 to 0.478 dB | 46.9 dB | 1.996 |
| ff_hot | 0.753 MHz | 0.494 dB | 0.414 to 0.795 dB | 45.2 dB | 2.003 |

tb/drift.sp puts the 2 MHz over 1 MHz edge ratio at 1.998 to 2.001 at the four ends of supply and temperature at tt and 2.002 to 2.003 at ff_hot; the 1 MHz range drifts 5.0% at most at tt and 5.3% at ff_hot (-40 C, 1.62 V).

## Bench cost

Wall time of one run at tt, `signoff sim --samples 0`, one ngspice thread, on a machine that other runs shared (about five busy cores of eight), before the 1 MHz range (commit cefe930) and after it. The 1 MHz range adds a third alterparam pass to each deck, and bank B, the lag cells and the second driver pair add about 410 of the filter's 1860 MOS devices.

| Bench | Before | After | Runs a CI run makes |
|---|---|---|---|
| ac | 37 s | 60 to 63 s | 27 (three corners, eight samples at each) |
| ac_reset | 101 s | 141 s | 3 |
| drift | 67 s (four ends at once) | 121 s an end | 12 |
| cm | 71 s | 147 s | 27 |
| tone | 145 s | 290 s | 3 |
| nodeg | 24 s | 64 s | 27 |
| noise | 24 s | 57 s | 3 |
| latch | 117 s | 248 s | 3 |
| range | 14 s | 87 s | 3 |

That adds about 95 CPU-minutes to a CI run, about 12 minutes on 8 cores. cm and nodeg, with eight samples at every corner, take over half of it. Their 1 MHz figures equal the 2 MHz ones within 0.0001 dB (cm) and 1e-6 gm (nodeg) at every corner run, since the lag resistors carry no DC and the banks do not touch the input.

## Failures on the way
- xschem exits with status 10 when two label pins overlap, which the NOR's series devices did at their shared node. Each shared node now has one label.
- pfet_01v8_lvt has no bin at L = 0.15 um ("could not find a valid modelname"); the bypass gate's p device is at 0.35 um.
- `option klu` in a deck's .control block holds only until the next `reset`, so every alterparam run after the first used Sparse 1.3. The decks now set `.options klu` in the netlist, which cut the ac bench from 80 s to 63 s at tt.
- The first range bench ran 520 ns with a 20 ps print step, which also bounds ngspice's time step, and took 180 s at tt. Toggles 60 ns apart and a 50 ps step (40 points an edge) give the same figures within 0.01 ns in 87 s.
