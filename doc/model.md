# Behavioural model

baregm_model (model/baregm_model.sv) is a real-number state-space model of the ladder as a half circuit. Its states are the input node and the five ladder nodes V1, X2, V3, X4 and V5, each at half its differential voltage, then the ripple r of the internal rail VDDI and the common mode c of each of V1 to V5. Each node's equation is C dV/dt = the cells' currents - G V, as in the ladder:

| Node | Cells that drive it | Own admittance |
|---|---|---|
| input | the mixer model through R_s | cmterm, gmin's input |
| V1 | OTA1 from the input, OTA2 (termination), OTA4a from -X2 | cells, cmquad, C1, C2 to V3 |
| X2 | OTA3a from V1, OTA3b from -V3 | cells, cmquadx, L2, cancel cell |
| V3 | OTA4b from X2, OTA6a from -X4 | cells, cmquadx, C3, C2 and C4 |
| X4 | OTA5a from V3, OTA5b from -V5 | cells, cmquadx, L4, cancel cell |
| V5 | OTA6b from X4, OTA7 (termination) | cells, cmquad, C5, C4 to V3, 1 pF load |

A cell pushes gm v + g3 v^3 + g5 v^5 into the node that it drives, where v is the node that it senses, and it couples the two nodes through its forward and reverse transcapacitances. The forward transcapacitance is the lag of the long devices, about 65 fF against 100 uS at tt. The model has three ranges, which its pins select as the filter's do: range_lo high adds bank A at each node and at C2 and C4, and at X2, V3 and X4 the cancel cell's negative conductance (2 MHz); range_vlo high, whatever range_lo is, adds banks A and B and the cancel cells, and gives the gyrator cells (OTA3a to OTA6b) the transcapacitances of the 1 MHz range, with the lag at their inputs (1 MHz). The input common mode is the mixer's common-mode step divided by cmterm and gmin's input against R_s at DC, and it scales OTA1's gm by 1 + a1 v + a2 v^2.

The rail and the nodes' common mode carry the blocks' even-order currents. A cell that senses a node at v pushes e v^2 into each side of the node that it drives and draws d v^2 from the rail; each quad and cancel cell does the same on its own node, and cmterm and OTA1 draw from the rail with the input's v. These currents drive the six ports (r, c_V1 to c_V5) through the whole filter's admittance between them, i = Y z with Y = G + s C taken at twice the tone. Every gmcell that senses node a is scaled by 1 + a_r r + a_i c_a, and OTA1 by 1 + a_r1 r as well as by its input common mode. At 200 mVpp and 1 MHz at tt, the model's rail ripple is 452 uV at 2 MHz (the transistors' 452.5 uV, 2 deg apart) and the nodes' common mode 0.20 to 0.29 mV (the transistors' 0.20 to 0.33 mV, within 7 deg).

The model takes one linearised trapezoidal step a time, (m/h - J/2) dx = i(x), where m is the capacitance matrix and J the Jacobian of the node equations at rest (doc/notes/model-step.md). At rest the even-order currents and the gm's scaling have no linear part, so the step matrix is two blocks, the ladder's and the rail's with the common modes, and the model multiplies each alone; it stops if the blocks couple. The step is set by `+model_step_ns` (1 ns by default), and the parameters are read from the file named by `+model_params`, one name and value a line.

## Parameters

Every parameter is simulated at each corner by the model bench (scripts/model.tcl) at the operating point of the whole filter at that corner:

| Parameter | Meaning | Source |
|---|---|---|
| rs | source resistance a side | tb/fixture.spice |
| c_in, g_in | input node | cmterm and gmin, differential admittance at 1 MHz |
| cm_div | input common mode over the mixer's | cmterm and gmin's input, common-mode conductance at 1 kHz |
| gm1, g3_1, g5_1 | OTA1 | gmin: gm at 1 MHz, the terms of order 3 and 5 of a fit to its DC transfer over +-150 mV a side |
| cm_a1, cm_a2 | OTA1's gm against its input common mode | gmin's gm with the input common mode 25 mV either side |
| cf_1, cr_1 | OTA1's forward and reverse transcapacitance | gmin, y21 and y12 at 1 MHz |
| gm, g3, g5 | every other cell | gmcell, as for gmin |
| cf, cr | the gyrator cells' forward and reverse transcapacitance in the 4 and 2 MHz ranges | a gyrator cell with its input network, y21 and y12 at 1 MHz |
| c_NODE, g_NODE | capacitance and net conductance of each node, 4 MHz range | the cells at the node (y11, y22, a termination's whole two-port less its gm), cmquad or cmquadx, the cancel cell off, and the node's share of the ladder's capacitor network |
| cb_NODE, gb_NODE | what the 2 MHz range adds at each node | the capacitor network in the 4 and 2 MHz ranges, the cancel cell on and off |
| cv_NODE, gv_NODE | what the 1 MHz range adds at each node | the capacitor network in the 4 and 1 MHz ranges, the cancel cell on and off |
| c_2, c_4, cb_2, cb_4, cv_2, cv_4 | floating C2 and C4, and what the 2 MHz and the 1 MHz range add to them | the capacitor network |
| cf_v, cr_v | the gyrator cells' forward and reverse transcapacitance in the 1 MHz range | a gyrator cell with its input network, y21 and y12 at 1 MHz in that range (see below) |
| a_r, a_i, a_r1 | gm against the rail (gmcell, gmin) and against the input common mode (gmcell) | gm at 1 MHz with the rail, or the input common mode, 5 mV either side |
| e, d, e_1, d_1 | even-order current a V^2 into a side of the driven node, and from the rail; gmcell and gmin | the order-2 term of a fit of order 4 to the large-signal sweep, outputs held |
| e_q, d_q, e_x, d_x, d_t | the same for cmquad (V1, V5), cmquadx with the cancel cell off (X2, V3, X4), and cmterm's rail current | the same sweep, each block driven as its node |
| gy_kj, cy_kj | admittance between ports k and j (0 the rail, 1 to 5 the common mode of V1 to V5) as conductance and capacitance | the whole filter, 4 MHz range: 1 A at 2 MHz into each port in turn (each side of a node), the inverse of the impedances |

The capacitor network is the ladder subcircuit with its cells left out, so its banks, switches and gate loads are the ladder's own. The probed ladder is the ladder with an AC current source on VDDI and on each side of each node, at rest except in the probes' runs. The rail and common-mode parameters are taken in the 4 MHz range, and the 2 MHz and 1 MHz ranges use them too. The bench fails if the ladder's cells couple the nodes otherwise than the equations above, or if the network couples nodes other than through C2 and C4.

## Model bench

The model bench runs once a corner:
1. tb/ac.sp on the whole filter with the probed ladder, in its three ranges, with an operating point ahead of each sweep; the range pins, the rail, vcm and the input and node common modes read from the three operating points; then the six probes' runs at 2 MHz in the 4 MHz range (KLU);
2. tb/model_blocks.sp at that rail and those common modes, with the capacitor network in each of the three ranges;
3. the model's response to a gaussian pulse in each range (R_s and the load of the fixture, a 1 ns step in the 4 MHz range, 2 ns in the 2 MHz range and 4 ns in the 1 MHz range), and again with the mixer's common mode 100 mV either way.

The gain is the spectrum of the output over that of the input, at 100 points a decade from 10 kHz to 100 MHz. The edge, ripple and stopband follow scripts/filter.tcl. edge_error_pct is the largest of the three ranges' |model - transistors| / transistors (edge_error_hi_pct, edge_error_lo_pct, edge_error_vlo_pct), and cm_gain_change_db the largest of the three ranges' common-mode change. The bench also prints each range's model edge, ripple and stopband (edge_vlo_mhz, ripple_vlo_db, stop_vlo_db for the 1 MHz range) and the transistors' edge, gm and gm1, the smallest node conductance over gm in any range, and the rail in each range.

## The 1 MHz range

The model, its bench and their tests take three ranges. The bench needs the ladder with the ports of the third range, `ladder inp inn outp outn v1p v1n vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss`, and fails on the ladder of two ranges.

The lag of the 1 MHz range sits at the gyrator cells' inputs, so the bench reads each gyrator cell (each gmcell of the ladder; OTA2 and OTA7 are in the core) with its input network: from each input net, the ladder's elements other than the cells, followed through nets that are neither ladder ports nor node nets, up to the one node net where that side ends. A cell whose inputs are node nets has no network. Every gyrator cell's network must be the same in its devices and sizes, or the bench fails. The first cell with its network is written out as the subcircuit gyrator_unit, which tb/model_blocks.sp drives at its node in each range (y_u0 in the 4 MHz range, y_u2 in the 1 MHz range): its transfer gives cf, cr and cf_v, cr_v, and the change of its input and output admittance in the 1 MHz range goes into cv_NODE and gv_NODE at the nodes that the cells sense and drive. The networks are left out of the capacitor network, so nothing is counted twice. gm stays the bare gmcell's, since every cell, OTA2 and OTA7 too, pushes gm v in the model's equations.

What was run: `signoff sim signoff/baregm.toml model --samples 0` at tt and at ss_cold on a throw-away ladder that was not committed: the ladder with the four ports, a copy of bank A on connv as its bank B, and at each gyrator cell's input a res_high_po (0.35 x 0.5 um) a side with an nfet_01v8 (W = 4 um) across it whose gate is connvb, in a top level whose bank A driver took the OR of the two pins and a second rangedrv took range_vlo. The bench read the eight networks as one unit, and the model followed the transistors in every range:

| Corner | Model edge, 4 / 2 / 1 MHz range | Transistors | Model ripple | Transistors' ripple (filter::ac_figures on the bench's AC runs) |
|---|---|---|---|---|
| tt | 3.939 / 1.980 / 1.337 MHz | 3.932 / 1.977 / 1.335 MHz | 0.55 / 0.27 / 0.25 dB | 0.54 / 0.26 / 0.25 dB |
| ss_cold | 5.313 / 2.679 / 1.808 MHz | 5.302 / 2.674 / 1.805 MHz | 1.01 / 0.52 / 0.40 dB | 0.97 / 0.44 / 0.34 dB |

These are the plumbing's figures, not the filter's: that ladder's bank B and its lag are not sized. With its bypass switches the transistors' ripple in the 4 MHz range at ss_cold was 0.97 dB, against 0.60 dB from the ac bench on the committed ladder: a switch in series with the gyrator inputs lags the 4 and 2 MHz ranges too. Without the lag network the same ladder gave an edge error of 0.15% at tt and 0.19% at ss_cold. The bench took 208 s at tt and 260 s at ss_cold on that ladder. About 45 s of each is the third range's: its AC run of the whole filter (14 s at tt), its capacitor network and the gyrator unit (3 s), and its three model runs (28 s). The Tcl cases (scripts/tests/model.test) run the model in Icarus on a linear ladder whose 2 MHz and 1 MHz ranges double and quadruple every capacitance: at twice and four times the step the two ranges give the 4 MHz range's samples to 1e-9, range_vlo wins whatever range_lo is, and the gyrator cells take cf_v and cr_v in the 1 MHz range only. Other cases give the network reader a ladder with such a network at every gyrator cell: it resolves each cell to its node and sign, writes the unit, leaves the networks out of the capacitor network, and fails on networks that differ from cell to cell or that reach both sides of a node.

## Results

From `signoff sim signoff/baregm.toml model` at each corner before the 1 MHz range, the model from the schematic blocks against the whole filter with the extracted core:

| Corner | Model edge, 4 MHz | Transistors | Model edge, 2 MHz | Transistors | Edge error | Model ripple, 4 / 2 MHz | Model common-mode change | Bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 3.982 MHz | 3.976 MHz | 1.991 MHz | 1.988 MHz | 0.15% | 0.41 / 0.26 dB | 0.018 dB | 105 s |
| ss_cold | 5.362 MHz | 5.355 MHz | 2.691 MHz | 2.685 MHz | 0.19% | 0.60 / 0.32 dB | 0.045 dB | 98 s (mean of the two) |
| ff_hot | 3.001 MHz | 2.996 MHz | 1.501 MHz | 1.498 MHz | 0.17% | 0.49 / 0.62 dB | 0.080 dB | 98 s (mean of the two) |

The model's common-mode change carries OTA1 alone, and it reads below the transistors' cm bench (0.11 dB at ff_hot). The long records are in doc/notes/model-records.md. The model's HD3 at 200 mVpp and 1 MHz reads -64.4 dBc at tt against -68.7 dBc on the transistors (-58.5 dBc before it carried the rail and the nodes' common mode). The ripples now agree with the transistors. The 4.3 dB left would follow from the third harmonic that the cells make without the ripples: with the ripples' share as the model gives it, the transistors' output implies that harmonic 14 deg from the model's at V5 (0.5 dB apart in size), where the cancellation of about two thirds magnifies it (model: HD3 10 dB above the transistors). Its distortion figures stay pessimistic, and tb/hd3.sp is the figure of record.
