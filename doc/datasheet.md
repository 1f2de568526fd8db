# baregm-ladder datasheet

baregm-ladder is a fifth-order elliptic low-pass channel filter for the low-IF path of a GNSS receiver, built in Gm-C on the SKY130 kit (sky130A). Its passband edge is 4.00 MHz, 2.00 MHz while `range_lo` is high, or 1.00 MHz while `range_vlo` is high. The filter simulates a doubly terminated LC ladder whose resistors and inductors are CMOS inverter transconductors after Nauta, each with common-mode feedforward (CMFF) that cancels its input common mode. A tuning loop forces a master transconductor to gm = 1/R against a res_high_po resistor and sets the rail VDDI of every inverter from it. The edge therefore follows 1/(R C) of the kit's passives and not the transistors, from 1.62 to 1.98 V and from -40 to 85 C.

Every figure names its run. The runs are listed under Runs at the end. Figures from the transistor benches are on the schematic with the drawn core (master, R_ref, R_L, error amplifier, pass device, OTA2 and OTA7) as its extracted netlist, which signoff reports as "on the schematic".

## Typical performance

At tt (typical process, 1.8 V, 27 C), nominal, no mismatch.

| Figure | 4 MHz range | 2 MHz range | 1 MHz range | Run |
|---|---|---|---|---|
| Passband edge | 3.974 MHz | 1.987 MHz | 0.994 MHz | ci-87f6199 |
| Passband gain, outp - outn against the mixer's differential source, at 10 kHz | -7.12 dB | -6.99 dB | -6.99 dB | ci-87f6199 |
| Passband ripple, 10 kHz to the edge | 0.42 dB | 0.26 dB | 0.35 dB | ci-87f6199 |
| Stopband attenuation, 1.6 to 10 times the edge | 45.5 dB | 46.1 dB | 46.2 dB | ci-87f6199 |
| Edge ratio to the next range | 2.000 (4 to 2 MHz) | 2.000 (2 to 1 MHz) | | ci-87f6199 |
| Supply current, idle | 0.903 mA | | | ci-87f6199 |
| Start-up, rail within 1% after a 10 us supply ramp | 14.1 us | | | ci-87f6199 |
| VDDI | 1.171 V | | | ci-87f6199 |
| ready after rst_n is released | 62.7 us, 1027 clk cycles | | | ci-87f6199 |
| HD3, 200 mVpp at 1 MHz | -69.8 dBc | | | ci-87f6199 |
| Supply rejection, differential output, 10 kHz to 10 MHz (VDDI itself) | 89.9 dB (23.4 dB) | | | ci-87f6199 |
| Model edge against the transistors | 0.15% | 0.15% | 0.13% | ci-87f6199 |

The edge f_p is the -3 dB frequency times 0.935, the prototype's ratio of its edge to its -3 dB frequency. Ripple is the spread of the gain from 10 kHz to f_p. Stopband attenuation is the gain at 10 kHz less the highest gain from 1.6 f_p to 10 f_p.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | Differential input from the mixer, 10 kOhm a side, common mode at vcm |
| outp, outn | out | Differential output into 1 pF a side |
| vcm | out | Trip point of the ladder's nodes, for the mixer's output common mode (high-impedance load only) |
| iref | in | 10 uA reference current flowing into the pin |
| range_lo | in | Static, high for the 2 MHz range |
| range_vlo | in | Static, high for the 1 MHz range, whatever range_lo is |
| clk | in | Logic clock, 16.368 MHz nominal |
| rst_n | in | Asynchronous reset of the logic, active low |
| ready | out | High once the rail has had 1024 clk cycles to tune after reset or after any range_lo or range_vlo edge |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| Condition | Value |
|---|---|
| Supply, vdd to vss | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Source | 10 kOhm a side, differential |
| Input common mode | vcm, within 100 mV either way |
| Input amplitude at which HD3 is specified | 200 mVpp differential at 1 MHz |
| Load | 1 pF a side |
| Reference current | 10 uA into iref |
| range_lo, range_vlo | static, at vss or vdd |
| clk | 16.368 MHz nominal, rail to rail on vdd, and it may be stopped |
| rst_n | low while vdd ramps, released once vdd is within its range |

No fixed input common mode suits the inverters over the corners, since their trip point moves from about 0.49 V (fast, hot) to 0.62 V (slow, cold). The mixer must therefore take its output common mode from vcm.

## Design

### Ladder

The prototype is a fifth-order elliptic low-pass in minimum-inductor form with equal terminations, for 0.2 dB of ripple and a stopband from 1.5 times the edge. Normalised to the edge its elements are C1 1.216, L2 1.190, C2 0.155, C3 1.793, L4 0.935, C4 0.441 and C5 1.000, from a synthesis after S. J. Orfanidis, "Lecture Notes on Elliptic Filter Design" (the sections on the degree equation and on zeros and poles). They give 0.205 dB of ripple and 46.45 dB from 1.6 to 10 times the edge.

Every inverter has gm = 100 uS in the half circuit, so R = 10 kOhm. A capacitor of the prototype becomes Cn x 3.98 pF at 4 MHz, and an inductor a gyrator node of Ln x 3.98 pF. The node capacitors are floating MIM capacitors between the p and n sides, split into two halves with their plates swapped. Gates, junctions, wiring and the 1 pF load at V5 are part of each node's value.

Seven slave transconductors make the ladder. OTA1 (gmin) converts the input to current, OTA2 is the source termination, OTA3 to OTA6 form the two gyrators and OTA7 is the load. OTA3 to OTA6 each sense or drive a floating inductor at both ends, so each is two cells that share an output or an input. The ladder has eleven cells, and the master is twelve more.

### Transconductor

Every inverter of a cell is built from one unit pair (nfet_01v8_lvt 1.125/2.25 um, pfet_01v8_lvt 4.5/2.25 um), repeated for its size, so that trip points and ratios agree over the corners. A cell has two main inverters of four units, two sense inverters of one unit into the CMFF node, a diode inverter of two units on that node, and two injection inverters of four units from that node into the outputs. The CMFF node follows the input common mode at a gain of -1, so the injection cancels the mains' common-mode current. One cmquad a node (L = 6 um) holds the output common mode. The quads of X2, V3 and X4 have cross inverters 4% wider than their diodes, which cancels about a third of those nodes' loss, and the transcapacitance lag of the 2.25 um devices cancels most of the rest in the 4 MHz range. OTA1 is the same circuit at L = 1 um, which keeps the input pole far above the edge.

### Input termination

cmterm senses the input common mode with two res_high_po resistors of 400 kOhm and drives it back with injection inverters of gmin's unit, 880 uS a side at tt, whose gates sit on the sensed node and not on the inputs. A 100 mV common-mode step reaches OTA1 as 9 to 12 mV. The inputs sit at gmin's own trip point, where OTA1's gm is flattest.

### Ranges

Each ladder node has a base MIM capacitor, a bank A and a bank B. Bank A is connected in the 2 MHz and 1 MHz ranges and equals the node's whole 4 MHz value less its switches' connected channels, trimmed 2.4% to centre the edge ratio. Bank B is connected in the 1 MHz range only and equals the whole 2 MHz node, trimmed 1% large, so the node is four times its 4 MHz value. C2 and C4 have both banks too. A bank unit carries lvt gates behind its switch (n : p = 1 : 4 in width, L = 1 um), so that its share of MOS capacitance matches the node's and both ratios hold over the MIM corner and temperature. Bank B has twice as many units as bank A, of the same size. A connected unit has a transmission gate on each side, and a parked unit has both plates tied to vcm.

A cancel cell on X2, V3 and X4, switched in with bank A, removes about 0.01 gm of loss in the 2 MHz and 1 MHz ranges. The cells' phase lag, which cancels most of the nodes' loss in the 4 MHz range, halves in the 2 MHz range and halves again in the 1 MHz range. More cancel current would leave some mismatch samples with negative node conductance, so the 1 MHz range restores the lag instead. A lag cell sits in front of each input of the gyrator cells OTA3 to OTA6, a 3.4 kOhm res_high_po in series with the 0.285 pF input, which adds 0.35 deg of lag at 1 MHz and no DC conductance. A 40 um lvt gate bypasses it in the 4 MHz and 2 MHz ranges.

rangedrv is a static driver on VDD with two break-before-make pairs, one DC solution and no clock. The first pair switches bank A and the cancel cells from `range_lo` or `range_vlo`, the second switches bank B and the lag cells from `range_vlo`, so `range_vlo` selects the 1 MHz range whatever `range_lo` is.

| range_vlo | range_lo | Range | Bank A, cancel cells | Bank B, lag resistors |
|---|---|---|---|---|
| low | low | 4 MHz | parked, off | parked, bypassed |
| low | high | 2 MHz | connected, on | parked, bypassed |
| high | either | 1 MHz | connected, on | connected, in series |

### Tuning loop and rail

`iref` is mirrored into R_ref, twelve parallel 5 kOhm units a half of res_high_po between dummies, at 120 uA, with its midpoint at vcm. The master, twelve gmcell units in parallel, therefore sees 100 mV differential, 50 mV a side. Mirrors feed its outputs with the current that gm = 1/R_ref must return, and a res_high_po load R_L across them sets the gain ahead of the error amplifier, A_pre, to about 3. The error amplifier is a two-stage Miller amplifier with a degenerated PMOS lvt input pair. Its output drives an NMOS (2/8 um), whose current a PMOS diode (12/1 um) on vdd turns into the pass gate's voltage. The pass device, pfet_01v8_lvt 960/1 um in 80 fingers, mirrors the diode 80 times and feeds VDDI, decoupled by 28 MIM capacitors of 1.8 pF. The pass gate therefore follows vdd at every frequency, with its pole near 4 MHz, and the rail rejects the supply above the loop's crossover by the pass device's output conductance against the rail's load. The pass device stays saturated at ss_cold, 65 mV above its saturation voltage with 0.2 V across it. vcmgen, eight cmquad inverters in parallel and diode connected, sets vcm to the trip point of the ladder's nodes. Twelve master units divide the share of the master's own offset in the edge's spread by the square root of twelve.

### Control logic

baregm_ctrl is synthesisable SystemVerilog (rtl/baregm_ctrl.sv) for sky130_fd_sc_hd cells on vdd, about 45 cells after synthesis. It drives only `ready`, and the banks follow `range_lo` and `range_vlo` through rangedrv without waiting for the clock. Reset is asserted at once and released on clk through two stages. The edges of each range pin are caught by two flops clocked by that pin itself, one for each edge, so that a pulse shorter than a clock period still restarts the timer, and two clk stages bring the catch into the clock domain. `ready` falls within a gate of `rst_n` falling or of any edge of either range pin, and rises on the 1027th clk edge after `rst_n` rises and on the 1030th after a range pin's edge (62.7 and 62.9 us at 16.368 MHz). The pulses that are not caught on their own are listed in doc/notes/ctrl.md.

In the benches the logic runs in ngspice through d_cosim, with rst_n, range_lo, range_vlo and ready at transistor inverters on vdd and clk read at its bridge (doc/notes/ctrl-cosim.md). The start-up bench runs it in Icarus and every other bench runs the same RTL built by Verilator, since Icarus's engine serves one analysis an ngspice run.

### Behavioural model

baregm_model (model/baregm_model.sv, doc/model.md) is a real-number SystemVerilog state-space model of the ladder as a half circuit, run in Icarus at a fixed step of 1 ns. Its states are the input node, the five ladder nodes, the rail VDDI and the common mode of each ladder node. Each cell pushes gm v + g3 v^3 + g5 v^5 into the node that it drives, scaled by the rail and by the common mode of the node that it senses, and each node integrates its currents against its capacitance and net conductance. range_lo adds bank A and the cancel cells, range_vlo adds bank B and the lag of the gyrator cells' inputs as well, and the mixer's common mode moves OTA1's gm. The model bench simulates every parameter at each corner, at the rail and the common modes that the whole filter settles to there, and compares the model's edge with the whole filter's ac run of the same corner.

## Start-up and tuning

A start-up branch pulls the pass gate low while VDDI is below about 0.5 V and then lets go. A small pfet from vdd with its gate on VDDI wakes the branch as soon as the supply rises, before the bias mirrors are up. The error amplifier's first stage slews its 9 pF Miller capacitor at about 0.13 V/us, and the error keeps its sign through the rail's dead zone, so the loop always starts towards its operating point. After a 10 us supply ramp from 0 V, VDDI rises with the supply and is within 1% of its final 1.171 V after 14.1 us (ci-87f6199, startup at tt). The supply current settles at 0.903 mA.

In the same run clk starts at the end of the ramp and rst_n is released 1 us later. ready rises 73.7 us after the ramp began, on the 1027th clk edge after the release, 59.7 us after VDDI has settled (ci-87f6199). The 1024 cycles of the timer are 62.6 us against the 50 us start-up bound, so ready never rises over a rail that is still moving. An edge of either range pin restarts the count in the same way, while the banks switch at once.

Once locked, the loop holds VDDI where the master's chord gm over +-50 mV equals 1/R_ref. VDDI is 1.171 V at tt, 1.420 V at ss_cold and 0.930 V at ff_hot, which leaves the pass device 0.20 V of headroom at ss_cold, the design's binding limit (crossings-78b640b, tune_op). A_pre is 3.3 at tt, 3.2 at ss_cold and 3.5 at ff_hot, and the loop crosses over at 49 to 104 kHz at the six crossings (crossings-78b640b, loop). The loop's phase margin is 83.4 deg or more and its gain margin 32.0 dB or more on the extracted core at the three corners, and each loop bench linearises within 0.0012 mV of the VDDI that a transient from a supply ramp settles to (ci-87f6199); at the crossings the margins are 83.2 deg and 29.0 dB or more, and the bench's VDDI is within 0.0038 mV of the settled one (crossings-78b640b).

A 1 MHz, 400 mVpp differential burst at the input moves VDDI's one-period mean by 1.9 mV at most, and the rail settles within 1 mV in 2.6 us at most (ci-87f6199). A start latched towards the rails recovers to within 16.1 mV of vcm in 20 us at every crossing, in the 4 and 1 MHz ranges (crossings-78b640b).

## Results

The table lists every row of the specification and of the project, with its worst value over the runs named in its Run column. Only values at a row's own corners and conditions count. Sources: "extracted core, rest schematic" for a bench of the whole filter with the drawn core extracted, "schematic" for a bench of leaf cells, "model" for the behavioural model and "logic" for the control logic and its flow.

<!-- results: generated by scripts/datasheet.tcl -->
This section is generated by scripts/datasheet.tcl from ci-87f6199 (build/signoff/baregm/spec/values.csv, of signoff/baregm.toml); ci-87f6199 (build/signoff/core/spec/values.csv, of signoff/core.toml), with each row's limit from its configuration. It is rewritten on every run, so edits here are lost. Worst is the value nearest its limit, or furthest outside it, over every value of the row; Values counts them.

| Row | Worst | Limit | Worst at | Values | Source | Run |
|---|---|---|---|---|---|---|
| Passband edge, 4 MHz range, typical (`edge_hi`) | 3.974 MHz | 3.80 to 4.20 MHz | tt | 1 | extracted core, rest schematic | ci-87f6199 |
| Passband edge, 2 MHz range, typical (`edge_lo`) | 1.987 MHz | 1.90 to 2.10 MHz | tt | 1 | extracted core, rest schematic | ci-87f6199 |
| Passband edge, 4 MHz range, typical, mismatch samples (`edge_hi_mismatch`) | 3.887 MHz | 3.80 to 4.20 MHz | tt, sample 8 | 8 | extracted core, rest schematic | ci-87f6199 |
| Passband edge, 2 MHz range, typical, mismatch samples (`edge_lo_mismatch`) | 1.943 MHz | 1.90 to 2.10 MHz | tt, sample 8 | 8 | extracted core, rest schematic | ci-87f6199 |
| Passband edge, 1 MHz range, typical (`edge_vlo`) | 0.9935 MHz | 0.95 to 1.05 MHz | tt | 1 | extracted core, rest schematic | ci-87f6199 |
| Passband edge, 1 MHz range, typical, mismatch samples (`edge_vlo_mismatch`) | 0.971 MHz | 0.95 to 1.05 MHz | tt, sample 8 | 8 | extracted core, rest schematic | ci-87f6199 |
| Passband edge drift over 1.62 to 1.98 V and -40 to 85 C, every range (`edge_drift`) | 5.316% | at most 10% | ff_hot, -40 C, 1.62 V | 12 | extracted core, rest schematic | ci-87f6199 |
| Passband ripple, 4 MHz range (`ripple_hi`) | 0.63 dB | at most 1.0 dB | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Passband ripple, 2 MHz range (`ripple_lo`) | 0.6286 dB | at most 1.0 dB | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Passband ripple, 4 MHz range, mismatch samples, at every corner (`ripple_hi_mismatch`) | 0.6461 dB | at most 1.0 dB | ss_cold, sample 4 | 24 | extracted core, rest schematic | ci-87f6199 |
| Passband ripple, 2 MHz range, mismatch samples, at every corner (`ripple_lo_mismatch`) | 0.7492 dB | at most 1.0 dB | ff_hot, sample 1 | 24 | extracted core, rest schematic | ci-87f6199 |
| Passband ripple, 1 MHz range (`ripple_vlo`) | 0.4948 dB | at most 1.0 dB | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Passband ripple, 1 MHz range, mismatch samples, at every corner (`ripple_vlo_mismatch`) | 0.62 dB | at most 1.0 dB | ff_hot, sample 3 | 24 | extracted core, rest schematic | ci-87f6199 |
| Stopband attenuation from 1.6 to 10 times the edge, 4 MHz range (`stopband_hi`) | 44.51 dB | at least 40 dB | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Stopband attenuation from 1.6 to 10 times the edge, 2 MHz range (`stopband_lo`) | 45.08 dB | at least 40 dB | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Stopband attenuation from 1.6 to 10 times the edge, 1 MHz range (`stopband_vlo`) | 45.24 dB | at least 40 dB | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Passband gain change for an input common-mode step of 100 mV either way, every range (`cm_step`) | 0.1079 dB | at most 0.3 dB | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Passband gain change for a 100 mV common-mode step, mismatch samples, at every corner (`cm_step_mismatch`) | 0.111 dB | at most 0.3 dB | ff_hot, sample 7 | 24 | extracted core, rest schematic | ci-87f6199 |
| HD3, 200 mVpp differential at 1 MHz, 4 MHz range (`hd3`) | -57.01 dBc | at most -40 dBc | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Supply current, idle, 4 MHz range, typical (`supply_current`) | 0.9027 mA | at most 1.8 mA | tt | 1 | extracted core, rest schematic | ci-87f6199 |
| Rejection of a tone at twice the edge against an in-band tone (1 MHz, or 250 kHz in the 1 MHz range), every range, typical (`function_tt`) | 49.45 dB | at least 40 dB | tt | 1 | extracted core, rest schematic | ci-87f6199 |
| Rejection of a tone at twice the edge against an in-band tone (1 MHz, or 250 kHz in the 1 MHz range), every range (`function`) | 48.11 dB | at least 40 dB | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Tuning loop phase margin (`loop_phase_margin`) | 83.4 deg | at least 45 deg | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Tuning loop gain margin (`loop_gain_margin`) | 32 dB | at least 10 dB | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Start-up, rail locked within 1% after a 10 us supply ramp from 0 V (`startup`) | 17.38 us | at most 50 us | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Model passband edge against the transistors, every range (`model_edge`) | 0.199% | at most 3% | ss_cold | 3 | model | ci-87f6199 |
| Self-checking bench of the control logic around the model (`logic_bench`) | 0 | at most 0 | tt | 1 | logic | ci-87f6199 |
| Outputs unknown after reset in Icarus (`logic_reset`) | 0 | at most 0 | tt | 1 | logic | ci-87f6199 |
| Routing violations after the stock OpenROAD flow (`flow_violations`) | 0 | at most 0 | tt | 1 | logic | ci-87f6199 |
| Setup slack at the slow corner with a 5% derate (`setup_slack_slow`) | 7.223 ns | at least 0 ns | tt | 1 | logic | ci-87f6199 |
| Hold slack at the slow corner with a 5% derate (`hold_slack_slow`) | 0.6287 ns | at least 0 ns | tt | 1 | logic | ci-87f6199 |
| Setup slack at the fast corner with a 5% derate (`setup_slack_fast`) | 9.2 ns | at least 0 ns | tt | 1 | logic | ci-87f6199 |
| Hold slack at the fast corner with a 5% derate (`hold_slack_fast`) | 0.1578 ns | at least 0 ns | tt | 1 | logic | ci-87f6199 |
| Integrated passband output noise, estimated from .noise (`noise`) | 159 uV | at most 150 uV, stretch | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Passband ripple, 4 MHz range, stretch (`ripple_hi_tight`) | 0.63 dB | at most 0.5 dB, stretch | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Passband ripple, 2 MHz range, stretch (`ripple_lo_tight`) | 0.6286 dB | at most 0.5 dB, stretch | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Passband ripple, 1 MHz range, stretch (`ripple_vlo_tight`) | 0.4948 dB | at most 0.5 dB, stretch | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| gmcell common-mode output current for a 100 mV input step, over gm x 100 mV (R1) (`cmff_cancel`) | 1.741% | at most 2% | ss_cold | 3 | schematic | ci-87f6199 |
| Edge of the 4 MHz range over that of the 2 MHz range (R2) (`range_ratio`) | 1.992 | 1.96 to 2.04 | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Edge of the 4 MHz range over that of the 2 MHz range at the ends of supply and temperature (R11) (`range_ratio_drift`) | 1.991 | 1.96 to 2.04 | ss_cold, -40 C, 1.98 V | 12 | extracted core, rest schematic | ci-87f6199 |
| Largest move of VDDI, averaged over one signal period, when a 1 MHz, 400 mVpp differential burst starts at the input; the project's own bound, under 1% of the rail (`regulator_burst_step`) | 1.916 mV | at most 10 mV | tt | 3 | extracted core, rest schematic | ci-87f6199 |
| Time from the burst's start until VDDI's one-period mean stays within 1 mV of its final value; the project's own bound (`regulator_burst_settle`) | 2.625 us | at most 5 us | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Time with a connect and a park gate both on, range_lo toggled with no clock (R4) (`range_overlap`) | 0 ns | at most 0 ns | tt | 3 | schematic | ci-87f6199 |
| Break-before-make gap of the bank gates (R4) (`range_gap`) | 1.725 ns | at least 0.5 ns | ff_hot | 3 | schematic | ci-87f6199 |
| Bank gates' distance from their rails at either range_lo level, no clock (R4) (`range_rails`) | 0.12 mV | at most 50 mV | ff_hot | 3 | schematic | ci-87f6199 |
| Largest passband gain change, every range, between rst_n low and rst_n high with clk held low (R4) (`range_without_clock`) | 2.765e-06 dB | at most 0.01 dB | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Time from VDDI settling within 1% to ready rising, clk at 16.368 MHz, rst_n released 1 us after a 10 us supply ramp (`ready_after_settle`) | 56.34 us | at least 0 us | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| clk periods from rst_n rising to ready rising, the logic's d_cosim view with its pin inverters; the timer counts 1024, the synchronisers add up to three (`ready_timer`) | 1027 cycles | 1024 to 1030 cycles | ff_hot | 3 | schematic | ci-87f6199 |
| clk periods from a 10 ns range_lo pulse to ready rising again; the edge catchers and their clear add up to six (`ready_after_range`) | 1029 cycles | 1024 to 1033 cycles | tt | 3 | schematic | ci-87f6199 |
| Delay from a range_lo edge to ready falling, with no clk edge between (`ready_drop`) | 1.19 ns | at most 5 ns | ss_cold | 3 | schematic | ci-87f6199 |
| clk periods from a 10 ns range_vlo pulse to ready rising again; the edge catchers and their clear add up to six (`ready_after_range_vlo`) | 1029 cycles | 1024 to 1033 cycles | tt | 3 | schematic | ci-87f6199 |
| Delay from a range_vlo edge to ready falling, with no clk edge between (`ready_drop_vlo`) | 1.1 ns | at most 5 ns | ss_cold | 3 | schematic | ci-87f6199 |
| Q of a 1 pF bank unit through its switches at 3.4 MHz (`switch_q`) | 475.8 | at least 200 | ss_cold | 3 | schematic | ci-87f6199 |
| Input pole over the edge (R5) (`input_pole`) | 32.15 | at least 10 | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Smallest net conductance over gm of X2, V3 and X4, every range, the 2 MHz and 1 MHz ranges with their cancel cells (R6, R8) (`node_loss_positive`) | 0.01244 | at least 0 | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Smallest net conductance over gm of X2, V3 and X4, every range, mismatch samples, at every corner (R6, R8) (`node_loss_positive_mismatch`) | 0.005108 | at least 0 | ss_cold, sample 5 | 24 | extracted core, rest schematic | ci-87f6199 |
| Edge of the 2 MHz range over that of the 1 MHz range (`range_ratio_vlo`) | 1.996 | 1.96 to 2.04 | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Q of a 1 pF bank unit through its switches at 1.7 MHz, the 1 MHz range's first notch (`switch_q_vlo`) | 951.4 | at least 200 | ss_cold | 3 | schematic | ci-87f6199 |
| Edge of the 2 MHz range over that of the 1 MHz range at the ends of supply and temperature (`range_ratio_vlo_drift`) | 1.995 | 1.96 to 2.04 | ss_cold, -40 C, 1.98 V | 12 | extracted core, rest schematic | ci-87f6199 |
| Noise density of a 10 kOhm res_high_po in .noise, which must not be silent (`poly_noise`) | 10.47 nV/rtHz | at least 5 nV/rtHz | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Largest node common mode off vcm 20 us after a start latched towards the rails (`latch_recovery`) | 12.26 mV | at most 50 mV | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Passband gain after a start latched towards the rails, against the AC gain (`latch_gain`) | 0.01205 dB | at most 0.1 dB | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Passband ripple of the model, 4 MHz range, from the blocks at each corner; the specification's ripple limit (`model_ripple_hi`) | 0.6342 dB | at most 1.0 dB | ss_cold | 3 | model | ci-87f6199 |
| Passband ripple of the model, 2 MHz range, from the blocks at each corner; the specification's ripple limit (`model_ripple_lo`) | 0.6179 dB | at most 1.0 dB | ff_hot | 3 | model | ci-87f6199 |
| Passband ripple of the model, 1 MHz range, from the blocks at each corner; the specification's ripple limit (`model_ripple_vlo`) | 0.5322 dB | at most 1.0 dB | ss_cold | 3 | model | ci-87f6199 |
| Passband gain change of the model for a 100 mV step of the mixer's common mode either way, every range; the specification's limit (`model_cm_step`) | 0.0803 dB | at most 0.3 dB | ff_hot | 3 | model | ci-87f6199 |
| VDDI at the loop bench's operating point less VDDI settled after a 2 us supply ramp in the same deck; the project's own bound, the 1 mV to which the burst rows judge the rail settled (`loop_op_vddi`) | 0.0012 mV | -1 to 1 mV | ff_hot | 3 | extracted core, rest schematic | ci-87f6199 |
| Rejection of the supply at the differential output, 10 kHz to 10 MHz, 4 MHz range; the project's own bound (`psrr`) | 81.52 dB | at least 40 dB | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Rejection of the supply at the differential output, 10 kHz to 10 MHz, 4 MHz range, mismatch samples, at every corner; the project's own bound (`psrr_mismatch`) | 44.5 dB | at least 40 dB | ss_cold, sample 3 | 24 | extracted core, rest schematic | ci-87f6199 |
| Rejection of the supply on the rail VDDI, 10 kHz to 10 MHz; the project's aim, stretch (`vddi_psrr`) | 15.94 dB | at least 20 dB, stretch | ss_cold | 3 | extracted core, rest schematic | ci-87f6199 |
| Tuning loop and rail regulator phase margin, opened at the pass gate, with the drawn core extracted (`core_loop_phase_margin`) | 83.4 deg | at least 45 deg | ss_cold | 3 | extracted core | ci-87f6199 |
| VDDI at the loop bench's operating point less VDDI settled after a 2 us supply ramp in the same deck; the project's own bound, the 1 mV to which the burst rows judge the rail settled (`core_loop_op_vddi`) | 0.0012 mV | -1 to 1 mV | ff_hot | 3 | extracted core | ci-87f6199 |
<!-- end of results -->

## Curves

![Response of the three ranges at tt, ss_cold and ff_hot, and the passband against its gain at 10 kHz (generated by scripts/plots.py from run ci-87f6199)](img/response.png)

The edge follows 1/(R C) of the corner's passives. At ss_cold, with resistors and capacitors low, it sits at 5.321, 2.671 and 1.339 MHz, and at ff_hot, with both high, at 3.011, 1.506 and 0.752 MHz (ci-87f6199). The rows that hold the absolute edge do so at tt only. Ripple is at most 0.63 dB (4 MHz range, ss_cold), 0.63 dB (2 MHz range, ff_hot) and 0.49 dB (1 MHz range, ff_hot), and the stopband at least 44.5 dB (4 MHz range, ff_hot) over the three corners (ci-87f6199).

![Passband edge against temperature at 1.62, 1.8 and 1.98 V, tt, three ranges (generated by scripts/plots.py from run ac-temp-87f6199)](img/edge_temperature.png)

At tt the 4 MHz edge moves from 4.154 MHz at -40 C and 1.62 V to 3.801 MHz at 85 C and 1.98 V, which is +4.5% and -4.4% against 3.974 MHz at 1.8 V and 27 C. The 2 MHz edge moves by +4.9% and -4.5% and the 1 MHz edge by +5.0% and -4.5% at the same points (ac-temp-87f6199). Most of this is the temperature coefficient of R_ref's res_high_po, since the MIM capacitors have none. The 4-to-2 MHz edge ratio stays within 1.991 to 2.003 and the 2-to-1 MHz ratio within 1.998 to 2.001 over the 21 points (ac-temp-87f6199). Over the three corners the worst drift is 5.3%, at ff_hot, -40 C, 1.62 V, in the 1 MHz range (ci-87f6199).

![Start-up at tt: VDDI, the supply current and ready after a 10 us supply ramp, clk from 11 us and rst_n released at 12 us (generated by scripts/plots.py from run ci-87f6199)](img/startup.png)

![Supply rejection: VDDI over vdd at three corners, and the differential output over vdd, nominal and the worst of eight mismatch samples at each frequency, 4 MHz range (generated by scripts/plots.py from run ci-87f6199)](img/supply_rejection.png)

The balanced ladder rejects a supply ripple by 81.5 dB or more at the three corners, nominal. Mismatch turns part of VDDI's ripple into a differential signal, so the eight samples of each corner set the figure, 44.5 dB at ss_cold and 52.5 dB or more elsewhere, against 40 dB (ci-87f6199). VDDI itself follows vdd by -23.4 dB at tt and -24.3 dB at ff_hot at worst, and by -15.9 dB at ss_cold, where the pass device keeps only 0.2 V and its output conductance sets the rail's rejection above the loop's crossover (doc/notes/regulator-psrr.md). The 20 dB aimed for the rail is therefore missed at ss_cold, and the stretch row vddi_psrr prints it.

![HD3 against input amplitude at 1 MHz, 4 MHz range, tt, from the behavioural model (generated by scripts/plots.py from run model-records)](img/hd3_amplitude.png)

HD3 rises 12 dB for each doubling of the input, as a cubic term gives, and the model reaches -40 dBc near 760 mVpp (model-records). At 200 mVpp the model reads -64.4 dBc against -68.7 dBc from the transistors' hd3 bench at tt (ci-4d33c9b), so the model is 4.3 dB pessimistic there and the hd3 bench is the figure of record. Most of the transistors' advantage comes from the ripple at twice the tone on VDDI and on the nodes' common mode, which cancels part of the cells' third harmonic. The model carries both, and what is left of the gap is open (doc/notes/model-hd3.md). The model also gives the in-band intermodulation of two tones of 200 mVpp each, -53.1 dBc at 0.9 and 1.1 MHz and -45.6 dBc at 3.0 and 3.2 MHz, and with a 600 mVpp blocker at 8 MHz a 200 mVpp tone at 1 MHz gains 0.52 dB while the blocker is rejected by 49.7 dB (model-records).

## Corners, crossings and mismatch

The three corners of the specification are tt, ss_cold (ss, 1.62 V, -40 C, resistors and capacitors low) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors high). The low resistor corner asks for the highest gm, so it sits with the slow transistors. The shortest benches also ran at six crossings, in all three ranges, with 8 mismatch samples at each crossing on the ac, cm, nodeg and psrr benches and 30 at ss_cold_phigh on the common-mode step. Every row that binds there held at each crossing and in each sample (crossings-78b640b). The edge rows bind at tt only.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_m40_198 | ss | 1.98 V | -40 C | nominal |
| ff_85_162 | ff | 1.62 V | 85 C | nominal |
| ss_85 | ss | 1.80 V | 85 C | nominal |
| ff_m40 | ff | 1.80 V | -40 C | nominal |
| ss_cold_phigh | ss | 1.62 V | -40 C | high |
| ff_hot_plow | ff | 1.98 V | 85 C | low |

| Figure at the crossings | Worst | At | Limit |
|---|---|---|---|
| Passband ripple, nominal and 8 samples | 0.54 dB, 0.65 dB in 8 samples | ff_85_162, 2 MHz range | 1.0 dB |
| Passband ripple, 1 MHz range | 0.38 dB, 0.50 dB in 8 samples | ss_m40_198, ff_85_162 | 1.0 dB |
| Stopband attenuation, every range | 44.3 dB, 43.4 dB in 8 samples | ss_cold_phigh, ff_m40 (4 MHz range) | 40 dB |
| Edge ratio 4/2 MHz | 1.981 to 2.015, 1.979 to 2.016 in 8 samples | ss_cold_phigh, ff_hot_plow | 1.96 to 2.04 |
| Edge ratio 2/1 MHz | 1.995 to 2.004, 1.994 to 2.005 in 8 samples | ss_m40_198, ff_hot_plow | 1.96 to 2.04 |
| Gain change for a 100 mV common-mode step, every range | 0.104 dB, 0.112 dB in 8 samples; 0.069 dB in 30 samples at ss_cold_phigh | ff_m40 | 0.3 dB |
| HD3, 200 mVpp at 1 MHz | -49.3 dBc | ss_cold_phigh | -40 dBc |
| Start-up | 19.3 us | ff_85_162 | 50 us |
| Supply current | 1.17 mA | ff_hot_plow | 1.8 mA (binding at tt) |
| Loop phase and gain margin | 83.2 deg, 29.0 dB | ss_85, ss_cold_phigh | 45 deg, 10 dB |
| Loop bench's VDDI against the settled VDDI | 0.0038 mV | ff_hot_plow | 1 mV |
| VDDI under the input burst | 2.6 mV step, settled in 2.3 us | ff_m40 | 10 mV, 5 us |
| Recovery from a latched start | 16.1 mV from vcm | ss_cold_phigh | 50 mV |
| Supply rejection of the output, 4 MHz range | 86.5 dB, 49.4 dB in 8 samples | ss_cold_phigh, ff_m40 | 40 dB |
| Supply rejection of VDDI | 20.5 dB | ss_cold_phigh | aim 20 dB |
| Smallest node conductance over gm, every range | 0.0128, 0.0011 in 8 samples | ss_m40_198, ff_m40 (X2, 2 and 1 MHz ranges) | above 0 |
| Range driver: gap between the pairs, overlap | 1.73 ns, none | ff_hot_plow | 0.5 ns, none |

The thinnest margin at the crossings is the node conductance at ff_m40. Its 8 samples of X2 in the 2 and 1 MHz ranges, where the cancel cell is switched in, read 0.0011 to 0.0237 gm, one sigma 0.0079 about a nominal 0.0140. The row holds in every sample, but a larger population at ff, -40 C could reach zero.

The gm of the slaves tracks the master's within its 2% budget everywhere but at ss, -40 C, 1.62 V with passives high, where it is 3.05% low. The next largest errors are 1.91% low, at ss, -40 C, 1.98 V and at ff, -40 C. The cells approach weak inversion there, and the chord error of the master's 100 mV grows (crossings-78b640b, tune_op). This stands as an open item.

Mismatch takes fixed-seed samples. Over 30 samples at tt the edge spreads 0.85% (4 MHz range), 0.86% (2 MHz range) and 0.88% (1 MHz range), one sigma, with the 4 MHz edge from 3.887 to 4.032 MHz and a mean of 3.976 MHz. At ss_cold it spreads 0.90%, 0.90% and 0.91% (spread-78b640b). A single master unit spread it 1.6% at tt, so the master is twelve units. What remains is mostly the error amplifier's offset and the ladder's own cells and capacitors.

## Layout

![The drawn core: OTA2, the twelve-unit master and OTA7 in one row, then R_ref, R_L, the error amplifier, the pass gate's driver and diode, and the pass device under its decoupling (generated by layout/png.py)](img/core_layout.png)

The drawn core holds the master, R_ref, R_L, the error amplifier, the pass gate's driver and diode, the pass device with its start-up branch and decoupling, and OTA2 and OTA7 in one row beside the master (slave, master, slave). It is drawn by a Magic script with the kit's device generators, is DRC clean and matches its schematic in LVS, and covers 3.48e5 um2, 2006 by 174 um (ci-87f6199). Its extracted netlist (capacitance only) replaces its schematic in every bench of the filter.

The rest of the filter is not drawn yet, so its area is not known. Its MIM capacitors alone take 23,200 um2 of plate, 11,700 um2 of it in bank B, 5,700 um2 in bank A and 5,800 um2 in the base capacitors (the sum of w times l over spice/ladder.spice and spice/caps.spice at commit 87f6199). The filter therefore covers at least 0.37 mm2, before the ladder's cells, switches, gate loads, spacing and wiring are counted.

## Runs

| Run | What ran | Netlist |
|---|---|---|
| ci-87f6199 | `.ci/run` in a fresh clone at commit 87f6199: `signoff run` of signoff/baregm.toml and signoff/core.toml, tt, ss_cold and ff_hot, 8 samples on the mismatch rows, the five planted faults, both configurations SIGNOFF PASS in 32.5 minutes on 8 cores. The response, start-up and supply-rejection plots are drawn from its run folders | schematic, drawn core extracted; core.toml on the extracted core; the model and the logic as their rows say |
| ac-temp-87f6199 | `signoff sim signoff/baregm.toml ac --corner tt --samples 0 --at temp=-40,-20,0,27,45,65,85 --at vdd=1.62,1.8,1.98` at commit 87f6199, nominal | schematic, drawn core extracted |
| ci-4d33c9b | `.ci/run` in a fresh clone at commit 4d33c9b: `signoff run` of signoff/baregm.toml and signoff/core.toml, tt, ss_cold and ff_hot, 8 samples on the mismatch rows, the four planted faults, both configurations SIGNOFF PASS in 28.2 minutes on 8 cores | schematic, drawn core extracted; core.toml on the extracted core; the model and the logic as their rows say |
| crossings-78b640b | `make crossings JOBS=6` at commit 78b640b: the shortest benches at the six crossings in every range, 8 samples on ac, cm, nodeg and psrr at each crossing, 30 at ss_cold_phigh for the common-mode step (Crossings) | schematic, drawn core extracted |
| model-records | `make model-hd3` at commit dc9fd51, `make model-im` and `make model-blocker` at commit 32a9754, the same model: the behavioural model at tt, its parameters from the model bench at tt (doc/notes/model-records.md) | model, from the schematic blocks |
| spread-78b640b | `make spread` at commit 78b640b: the ac bench with 30 samples at tt and at ss_cold, every range (Crossings, section Edge spread) | schematic, drawn core extracted |

Each plot's caption names its run and commit.
