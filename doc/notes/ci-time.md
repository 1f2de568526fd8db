# CI time with the third range

Failure. With the 1 MHz range, bank B, the lag cells and the supply-rejection bench in place, one run of each bench at tt took, with eight benches sharing the eight cores as in CI (`signoff sim signoff/baregm.toml BENCH --corner tt --samples 0`, commit 87a6c99): startup 673 s, tone 310 s, latch 260 s, drift 214 s an end, model 212 s, cm 206 s, hd3 159 s, ac_reset 149 s, burst 130 s, ac 70 s, loop 62 s, nodeg 53 s, noise 51 s, inpole 33 s, psrr 32 s, tune_op 25 s, ctrl 17 s. Counted over the runs that a CI run makes (27 each for ac, cm, nodeg and psrr, 12 for drift, 6 for the model with its planted fault, 3 for the rest), that is about 330 CPU-minutes, over 40 minutes on 8 cores.

Cause. Every `alterparam` needs a `reset`, and each reset parses and sets up the whole filter again. With bank B and the lag cells that takes about 10 s (9.7 s, 8.0 s of it without the logic's d_cosim model), against about 6 s for an operating point and an AC sweep of 300 points with KLU. cm made nine such passes a run, drift six, ac and nodeg three. cm and drift also ran an `op` before each `ac`, which computes its own operating point.

Fix. The ac, cm, drift and nodeg decks move the range pins, the common-mode step and the supply with `alter` on their sources (the fixture's `.csparam supply` gives the range pins the supply's value), and drift sets its 27 C once with `option temp`, which the next analysis applies without a reset. cm, drift and ac lose the extra `op`; the model bench, which reads ac's operating points as plots, puts an `op` ahead of each of ac's sweeps in its own copy of the deck, and goes back to the 4 MHz range for its probes by alter too. Every figure of the four benches at tt (all four ends for drift) came out the same to the last printed digit. One run at tt, four benches at once: cm 79 s, drift 85 s an end, ac 52 s, nodeg 40 s. The decks that run transients after a change of a source's waveform (tone, latch, noise, ac_reset, startup) keep their resets; they run three times each.

KLU is set as `.options klu` in the netlist of every deck that runs no .noise, since an `option klu` in .control is lost at each reset (doc/notes/vlo-banks.md). It cut an AC run of the whole filter from 26 s to 16 s and the hd3 transient from 102 s to 76 s (tt, one at a time).

Second failure. The first clean CI run with these changes (commit d75b32b) took 36.0 minutes: 25.0 minutes for the rows of baregm.toml (11,142 CPU-seconds over the benches, 93% of eight cores), 8.0 minutes for the four planted faults, which signoff runs after the rows, and the rest for the build, the Tcl cases and core.toml. Its core.toml failed, since tb/core_loop.sp did not include the new lag cell.

Cause. Loading the deck was still 9.9 s, 6 s of it spent on the banks' brace expressions (W={4*w_gv3} and the like on each of about 500 instances), which ngspice evaluates at every load.

Fix. scripts/banks.tcl writes every size of the banks as a number, from the widths that scripts/caps.tcl sets; loading takes 4.4 s. The planted fault bank_b_gates_swapped is cut again against the regenerated spice/caps.spice, and tb/core_loop.sp includes the lag cell. At tt, run two at a time, ac took 33 s and the model bench 153 s (212 s before), with the same figures to the last digit.

Result. The clean CI run of commit 87f6199 took 32.5 minutes on 8 cores, both configurations SIGNOFF PASS: 22.8 minutes for the rows of baregm.toml, 6.1 for its planted faults, and about 3.5 for the build, the Tcl cases and core.toml. It is still over the 30-minute aim and stands in signoff/pending. What is left to take: each operating point of the whole filter needs gmin stepping (about 4.4 s of every 6 s analysis), cm runs nine analyses in 27 runs, and the faults run after the rows, the model's planted fault (its bench at every corner) the longest of them.

Third step. ngspice first tries a direct Newton solve of each operating point, and on the whole filter that attempt fails every time before dynamic gmin stepping converges. The decks whose time goes into the whole filter's AC and noise operating points (ac, ac_reset, cm, drift, nodeg, noise, psrr, tune_op) therefore set `noopiter`, which starts at gmin stepping. ac_reset and psrr also lose the `op` ahead of each `ac`, since the ac computes its own. One ac deck at ss, 1.8 V, 85 C, run by hand twice side by side, took 33.4 s of CPU against 37.6 s, with byte-identical output files. `signoff sim` at tt with `--samples 0` on the decks before and after (commit 5a9124a and the change, run side by side while the crossings used six cores) gave every printed figure of ac, cm, psrr, ac_reset, nodeg, noise, tune_op, drift (four ends) and the model bench the same to the last digit. Wall times under that load: ac 104 s to 87 s, cm 168 s to 146 s, ac_reset 193 s to 128 s; the rest moved within the load's noise.

Fourth result. The clean CI run of commit 60522f0 (a fresh clone with an empty HOME, nothing else running) passed, both configurations SIGNOFF PASS and the rows read back from its report (edge_hi, edge_vlo_mismatch, cm_step_mismatch, node_loss_positive_mismatch, loop_phase_margin, startup, psrr_mismatch and the four stretch rows) gave the figures of 87f6199, but took 52.5 minutes: 33.2 minutes for the rows of baregm.toml, 11.9 for its four planted faults, 7.7 for core.toml (DRC 93 s, its loop rows 181 s, its fault 129 s) and the rest for the installs, the build and the Tcl cases. Every part ran slower than at 87f6199, DRC included, which none of these changes touches. The same ac deck that ran in 31 s of CPU alone took 53 s a run inside CI's eight parallel jobs, and the model bench, 153 s two at a time at 87f6199, took about 290 s a run in the faults. This machine loses about 40% a process under a full load, and the wall time of one run of .ci/run moves with the host.

What the faults cost is set by the model bench. signoff runs the four faults side by side with two jobs each, so the model's planted fault runs the model bench at two corners and then the third: two model runs in a row, about 10 of the 12 minutes. Within one model run, about half the time is its nine Icarus runs of the behavioural model (about 14 s each at full load) and the rest the whole filter's AC runs and the blocks' deck. A compiled model (Verilator, whose build would be paid once a run) would take most of the Icarus half; it is not built yet.

The aim stays open in signoff/pending, with this run's figures.
