Design review
=============

The table keeps each fault found in the plan before design (R1 to R7), in a second reading of it
(cases 1 and 2), in the review of the first cut over corners, mismatch and crossings (R8 to R13)
and in the review of the modes after the specification (M1 to M6), with its fix and the run that
covers it. R1 to R7 and cases 1 and 2 give figures from ``signoff run
signoff/baregm.toml`` on the schematic, before the core was drawn; R8 to R13 name their runs, and
from R11 on the benches simulate the extracted core with the rest of the filter on its schematic.
Figures are at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - R1
     - CMFF injection sized so that the common mode comes out reversed and doubled; the gyrators'
       common-mode loop gain is about 2 and the ladder latches to a rail at power-up.
     - serious
     - (2 g_sense / g_diode) x g_inject = g_main. The planned quarter-size diode and injection gave
       11.8% (tt) to 31% (ff_hot) of common-mode current, so the cell uses quarter-size sense, a
       half-size diode and full-size injection from one unit device (doc/notes/cmff-ratio.md).
     - Row cmff_cancel (tb/gmcell.sp): 1.32% at tt, 1.74% at ss_cold, 1.27% at ff_hot, limit 2%.
       Planted fault cmff_half_injection fails it.
   * - R2
     - A bank that doubles only the MIM capacitor leaves the 2 MHz nodes 7 to 38% short.
     - serious
     - Each bank equals its node's whole 4 MHz value less its own switches' connected excess
       (scripts/caps.tcl), trimmed 2.4% to centre the edge ratio over the corners and the ends of
       supply and temperature (doc/notes/bank-switches.md; 3.4% before the cancel cells of R8,
       doc/notes/lo-range-cancel.md; 1.7% before the bank gates of R11).
     - Rows range_ratio, edge_lo and stopband_lo (tb/ac.sp): ratio 2.001 at tt, 1.995 to 2.001
       over the corners, limit 2.00 +- 2%.
   * - R3
     - Gain ahead of the error amplifier about 50 V/V with the master's output pole near 0.45 MHz;
       the rail oscillates.
     - serious
     - R_L of 200 kOhm across the master's outputs sets A_pre to about 3; the first stage is
       degenerated and slews at 0.13 V/us.
     - Rows loop_phase_margin and loop_gain_margin (tb/loop.sp): 77 deg and 33 dB at tt; row
       startup (tb/startup.sp): 14.4 us at tt.
   * - R4
     - Bank state from clocked flops: no low range in an AC run, half-on gates, a stopped clock
       disables a static pin.
     - serious
     - rangedrv, a static break-before-make driver on VDD with one DC solution.
     - Rows range_overlap, range_gap and range_rails (tb/range.sp): no overlap, 2.2 ns gap, gates
       on their rails, into the ladder's 20 bank units and 3 cancel cells. Row range_without_clock
       (tb/ac_reset.sp): the whole filter with the logic in its top level, clk held low, both ranges at
       rst_n high and low; the passband moves by 8.4e-10 dB at most at the three corners (CI at 4d33c9b).
   * - R5
     - Input pole at 9 to 18 MHz against a 5.4 MHz edge at ss_cold; 33 mV of a 100 mV common-mode
       step reaches OTA1.
     - serious
     - gmin at L = 1 um; cmterm senses the common mode with res_high_po and drives it back with
       880 uS a side of gmin's units, gates off the inputs (R9, doc/notes/cm-step-mismatch.md).
     - Row input_pole (tb/inpole.sp): pole 40 times the edge at tt; row cm_step (tb/cm.sp):
       0.022 dB at tt.
   * - R6
     - Node loss counted as one inverter; a fixed cross-pair excess as large as the quad's mismatch.
     - serious
     - One cmquad a node at L = 6 um; an excess of a third of the loss at X2, V3 and X4 only
       (cmquadx, doc/notes/lo-range-loss.md). L_main is set by loss and phase lag together (case 2).
     - Rows node_loss_positive and node_loss_positive_mismatch (tb/nodeg.sp): G/gm 0.025 at tt,
       positive in every sample. The 1/80 budget is replaced by the ripple rows (case 2).
   * - R7
     - Edge and ripple definitions jump or read small once the last passband minimum vanishes.
     - serious
     - f_p is f_-3dB x 0.935; ripple is the spread from 10 kHz to f_p.
     - scripts/tests/ac.test: the prototype reads exactly, stepped loss moves the edge smoothly,
       a 1.5 dB droop fails, a garbled file fails.
   * - 1
     - A second common-mode state: V1, V3 and V5 near the rail and X2, X4 near ground, held because
       quarter-size injection cannot cancel full-size mains; the master still tunes.
     - serious
     - Held for the plan: with the planned CMFF ratio the ladder started from that state stays
       there (366 mV off vcm, gain 17.6 dB low, tb/latch.sp at tt). The full-size injection of R1
       removes it, so no clamp switches were added.
     - Rows latch_recovery and latch_gain (tb/latch.sp): 3 mV off vcm and 0.0001 dB at tt.
   * - 2
     - The ripple budget omits the phase lag of long devices, which acts as a negative resistance in
       the gyrators and halves in the 2 MHz range.
     - serious
     - Held: 2 um devices drooped to 1.18 dB at ff_hot in the 2 MHz range and 2.5 um peaked to
       1.03 dB at ss_cold in the 4 MHz range; L_main is 2.25 um. The cell bench prints gm's phase.
     - tb/gmcell.sp: -0.94 deg at 4 MHz at tt; rows ripple_hi and ripple_lo: at most 0.60 and
       0.92 dB over the corners.
   * - R8
     - The 2 MHz ripple has no room for mismatch at ff_hot: 0.915 dB nominal, 0.894 to 1.051 dB in
       eight samples. The nodes' loss is highest there (G/gm 0.035) and the lag that cancels it
       halves in the 2 MHz range.
     - serious
     - A cancel cell on X2, V3 and X4 (cells/cancel.sch): a cross-coupled inverter pair at L = 20 um
       whose sources the bank gates switch, -0.01 gm in the 2 MHz range only. Its capacitance
       enters scripts/caps.tcl, and the bank trim falls to 1.7% (doc/notes/lo-range-cancel.md).
     - Row ripple_lo_mismatch (tb/ac.sp, 8 samples): 0.24 to 0.37 dB at tt, 0.23 to 0.32 dB at
       ss_cold, 0.59 to 0.77 dB at ff_hot. Rows node_loss_positive and node_loss_positive_mismatch
       (tb/nodeg.sp, both ranges, 8 samples at every corner): 2 MHz range G/gm 0.015 at tt, 0.012
       at ss_cold, 0.025 at ff_hot, smallest sample 0.0073 (ss_cold); schematic runs. CI run of
       commit 2d93e59 (extracted core, banks with gate load, R11): ripple_lo_mismatch 0.27 to 0.35,
       0.24 to 0.32 and 0.65 to 0.75 dB; smallest node conductance sample 0.0041 (ss_cold).
   * - R9
     - The common-mode step under mismatch at ss_cold: 0.137 dB nominal but up to 0.341 dB in 16
       samples; at ss, -40 C, 1.62 V with passives high 0.267 dB nominal and up to 0.641 dB.
     - serious
     - Split by block over 30 samples at the crossing: OTA1's gm against its input common mode
       set the nominal figure (+0.30 dB), cmterm's mismatch the spread (-0.38 to +0.28 dB), the
       ladder's CMFF 0.06 dB or less. cmterm now senses the input common mode on two 400 kOhm
       res_high_po and pushes it back with eight of gmin's units a side, so its mismatch makes
       only an input offset and the input sits at gmin's trip point (doc/notes/cm-step-mismatch.md).
     - Row cm_step_mismatch (tb/cm.sp, 8 samples at every corner, CI run of commit 2d93e59,
       extracted core): 0.037 to 0.043 dB at ss_cold, 0.113 dB worst (ff_hot). 30 samples on the
       schematic: 0.036 to 0.045 dB at ss_cold, 0.042 to 0.073 dB at the crossing; on the
       extracted core 0.045 to 0.069 dB at the crossing (doc/crossings.md). Row input_pole: 40 times the
       edge at tt, 32 at ss_cold. The crossings record (doc/crossings.md) holds the extracted runs.
   * - R10
     - HD3 at the cold crossings with high passives (hand estimate -38.6 dBc).
     - did not hold
     - None needed: simulated -60.1 dBc at ff, -40 C, 1.98 V and -46.4 dBc at ss, -40 C, 1.62 V,
       passives high, in the first cut.
     - The crossings record (doc/crossings.md, make crossings on the extracted core): -48.9 dBc
       at ss, -40 C, 1.62 V, passives high, the worst of the six crossings, against -40 dBc.
   * - R11
     - The edge ratio spreads 1.951 to 2.040 over the corners and the ends of supply and
       temperature (0.078 after R8 and R9, against a window of 0.08): each bank is pure MIM while
       1.5 to 2.5 pF of each node is MOS, which follows neither the MIM corner nor temperature.
     - moderate
     - Each bank unit of V1 to V5 carries lvt gates on its plates behind its switch (n 1 : p 4,
       L = 1 um, at vcm against vss and vddi, tracking the cells' inputs within 1%), sized by
       scripts/caps.tcl so that the bank's MOS is the trim times its node's; C2 and C4 stay pure
       MIM (doc/notes/range-ratio-drift.md).
     - Row range_ratio_drift (tb/drift.sp, 12 ends at tt, ss_cold, ff_hot): 1.995 to 2.006, limit
       1.96 to 2.04; 1.990 to 2.010 at four crossings (16 ends).
   * - R12
     - The master's offset spreads the edge: one sigma 1.6% at tt and 2.8% at ss_cold.
     - serious
     - The master is twelve gmcell units in parallel, each with its cmquad, with R_ref (twelve
       5 kOhm units a half between dummies), R_L (twelve strings of 2 x 100 kOhm) and the mirrors
       scaled, so A_pre and the loop are unchanged and the master's offset share falls by
       sqrt(12); what remains is the error amplifier and the ladder's own cells
       (doc/notes/master-offset.md). In the drawn core the master's units are interleaved
       between OTA2 and OTA7.
     - make spread (tb/ac.sp, 30 samples): edge_hi one sigma 0.96% at tt and 1.00% at ss_cold on
       the schematic; 0.92% at tt on the extracted core (doc/crossings.md). Row edge_hi_mismatch
       (8 samples, extracted core, CI run of commit 2d93e59): 3.90 to 4.02 MHz. Supply current
       0.89 mA at tt against 1.8 mA.
   * - R13
     - The loop bench loaded the rail with a stand-in for the ladder.
     - minor
     - tb/loop.sp opens the loop between the error amplifier and the pass gate inside the whole
       filter (baregm_open in spice/baregm.spice), with the fixture's source and load.
     - Rows loop_phase_margin and loop_gain_margin (signoff/baregm.toml) and
       core_loop_phase_margin (signoff/core.toml, tb/core_loop.sp), CI run of commit 2d93e59 on the
       extracted core: 81.4, 84.3 and 84.3 deg at tt, ss_cold and ff_hot, gain margin 33.8 dB or
       more; 79.9 deg or more at the six crossings (doc/crossings.md).
   * - M1
     - The 1 MHz range has no room for more loss cancellation: the cells' lag halves again, and
       restoring the 2 MHz shape with more cancel current would push the smallest node-conductance
       samples (0.0041 at ss_cold) below zero. Without it ripple_vlo was estimated at 0.86 dB
       nominal and 0.98 dB in eight samples at ff_hot.
     - serious
     - The lag is restored instead: a lag cell (cells/lag.sch) in front of each input of OTA3a/b
       to OTA6a/b, a 3.4 kOhm res_high_po in series with the gmcell's 0.285 pF input, bypassed by
       a 40 um lvt gate in the 4 and 2 MHz ranges. It adds no DC conductance. 2.3 kOhm, which
       copies the 2 MHz range's lag, drooped at ff_hot (0.615 dB nominal, up to 0.907 dB in
       eight samples); 3.4 kOhm centres the ripple between ss_cold and ff_hot, and bank B is
       trimmed 1% large for the edge it moves (doc/notes/vlo-ripple.md, vlo-banks.md).
     - Rows ripple_vlo and ripple_vlo_mismatch (tb/ac.sp, 8 samples at every corner): 0.348,
       0.483 and 0.494 dB nominal at tt, ss_cold and ff_hot, 0.795 dB worst sample (ff_hot).
       Rows node_loss_positive and node_loss_positive_mismatch (tb/nodeg.sp, three ranges):
       smallest sample 0.0080 (ss_cold). The 4 MHz ripple at ss_cold moved from 0.600 to
       0.630 dB with the bypass gates. Schematic runs with the drawn core extracted. CI run of
       commit 87f6199, whose netlist draws other mismatch samples: ripple_vlo_mismatch 0.620 dB
       worst (ff_hot), node conductance 0.0051 smallest (ss_cold). Six crossings with 8 samples
       each (make crossings at 78b640b, doc/crossings.md): ripple_vlo 0.378 dB nominal, 0.500 dB
       worst sample (ff, 85 C, 1.62 V); node conductance 0.0011 smallest sample, X2 in the 2 and
       1 MHz ranges at ff, -40 C, 1.8 V, the thinnest margin of the record.
   * - M2
     - Gain steps move with cmterm's rail if cmterm moves to OTA1's trimmed rail.
     - serious
     - Planned: cmterm stays on VDDI and the OTA1 replica is forced at vcm.
     - Not run yet: OTA1's trimmed rail and the gain code are not built.
   * - M3
     - The passband gain at code 8 moves -1.0 to +0.1 dB over the corners.
     - moderate
     - Planned: the replica loop of OTA1's rail, with 0.4 dB about tt at every corner.
     - Not run yet: OTA1's trimmed rail and the gain code are not built.
   * - M4
     - The rail passes supply ripple above the loop's crossover (VDDI/vdd -0.04 dB at 1 MHz),
       since the pass gate was held by a ground-referenced Miller stage, and the pass device
       was in triode at ss_cold; vdd reached the differential output at -25.6 dB in eight
       samples at tt.
     - serious
     - The pass gate is held from vdd by a PMOS diode (12/1) that the pass device (960/1, 80
       fingers) mirrors, fed by an NMOS driver (2/8) from the error amplifier's output, which is
       still Miller-compensated at its own ground-referenced node; the amplifier's inputs are
       exchanged for the driver's inversion. The pass device keeps Vsd - Vdsat = 65 mV at
       ss_cold. A VDDI-gated pull-up starts the sense path of the start-up branch
       (doc/notes/regulator-psrr.md).
     - Rows psrr and psrr_mismatch (tb/psrr.sp, 10 kHz to 10 MHz, 8 samples at every corner):
       88.5, 80.8 and 90.2 dB nominal, 50.8, 40.95 and 52.3 dB worst sample at tt, ss_cold and
       ff_hot. The rail's own rejection, stretch row vddi_psrr: 23.5, 15.8 and 24.4 dB, so the
       20 dB aim is met at tt and ff_hot but not at ss_cold, where the pass device's gds at
       0.2 V sets it; the trials are in the note. Loop, start-up and burst rows hold (83.3 to
       85.2 deg; 17.2 us worst; 1.91 mV step). core.toml passes on the redrawn core. CI run of
       commit 87f6199 (other samples): psrr_mismatch 44.5 dB worst (ss_cold), vddi_psrr 15.9 dB.
       Six crossings with 8 samples each (make crossings at 78b640b): psrr 86.5 dB nominal at
       least, 49.4 dB worst sample (ff, -40 C, 1.8 V); vddi_psrr 20.5 dB at ss, -40 C, 1.62 V
       with passives high.
   * - M5
     - CI time: 20.6 and 28.2 minutes on two clean runs before the modes; the third range and
       the supply-rejection bench add about 55 CPU-minutes.
     - serious
     - Every deck that runs no .noise sets ``.options klu`` in its netlist (an ``option klu`` in
       .control is lost at each reset); each range is an alterparam of the same deck; the 1 MHz
       tone run takes a four times longer step; the range bench toggles 60 ns apart.
     - Not met: the first clean run with the third range took 36.0 minutes (commit d75b32b);
       writing the banks' sizes as numbers (loading fell from 9.9 to 4.4 s) brought the next to
       32.5 minutes (commit 87f6199: baregm.toml's rows 22.8 minutes, its faults 6.1 minutes),
       against 30 (doc/notes/ci-time.md). Skipping ngspice's failing direct operating-point
       iteration (``noopiter``) in the decks of the whole filter's AC and noise analyses, and
       dropping the ``op`` ahead of each ``ac`` in ac_reset and psrr, kept every figure to the
       last digit and cut an ac run's CPU by 11%; the clean CI run of commit 60522f0 still took
       52.5 minutes on a host that ran every part slower, DRC included (rows 33.2, faults 11.9,
       core.toml 7.7 minutes). It stands in signoff/pending.
   * - M6
     - The loop bench's operating point came from ngspice's transient fallback (the node ready
       had only a capacitor), 34 mV of VDDI off the settled rail at tt.
     - serious
     - tb/loop.spice gives ready a 1 GOhm path, standing in for the logic input's leakage; each
       loop bench prints its operating VDDI and the VDDI settled after a supply ramp in the same
       deck (doc/notes/loop-op.md).
     - Rows loop_op_vddi (signoff/baregm.toml) and core_loop_op_vddi (signoff/core.toml), within
       1 mV at every corner: 5e-6, 5e-7 and 0.001 mV at tt, ss_cold and ff_hot; no fallback note
       in the loop runs. Margins 83.4, 83.3 and 85.2 deg. At the six crossings (make crossings at
       78b640b): within 0.0038 mV, margins 83.2 deg and 29.0 dB or more.
