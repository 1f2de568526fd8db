# baregm_ctrl's d_cosim view: double clock edges, and one analysis per run in Icarus

## ready after 679 cycles
The first cut of spice/ctrl.spice read its inverted pins with adc_bridge at 0.6 and 1.0 V. Between the two thresholds the bridge passes an unknown state, and Verilog takes 0 to x and x to 1 each as a posedge, so some clock edges counted twice: ready rose 678.8 periods after rst_n in place of 1026.8. The bridge now has one threshold (0.8 V, inside the inverters' rail-to-rail swing at 1.62 V), and the deck reads 1026.8 periods after rst_n (the 1027th clk edge) and 1029.4 after a 10 ns range_lo pulse (the 1030th), with ready low 0.6 to 0.9 ns after the pulse's edge, at tt, ss_cold and ff_hot.

## only the first analysis runs the logic in Icarus
With `simulation="ivlng"`, the vvp engine can start once in an ngspice process. A deck of op, op, ac and tran ran the logic in its first op only; every later analysis stopped with "This VVP simulation has already run and can not be reused" and a warning of 3/0 inputs and 1/0 outputs. `reset` before a single analysis is harmless. Most decks of the filter run several analyses (tb/ac.sp runs four), so the Icarus engine can't serve them.

Fix: spice/ctrl.spice takes the logic as the model ctrl_logic, which each deck includes from one of two files. The start-up bench (one transient) and tb/ctrl.sp include spice/ctrl_icarus.spice, the Icarus engine. Every other deck includes spice/ctrl_verilator.spice, the same RTL built by Verilator through ngspice's vlnggen (build/cosim/baregm_ctrl.so), which ran op, op, ac, reset and tran in one deck with the figures above unchanged. `make cosim` builds both. One input and one output vector keep vlnggen from reordering the pins.

## trtol cut to 1 by the logic
Any XSPICE device in a deck makes ngspice cut trtol from 7 to 1, which made the transients of the filter several times slower once the logic sat in the top level. signoff/baregm.toml sets `xtrtol=7` for every run, so the analog part keeps the truncation error that it had without the logic.

## start-up bench four times slower with a clk inverter
The start-up bench runs the whole filter through about 1100 clk cycles, since ready rises 1024 cycles after rst_n. With clk read through a transistor inverter, every edge of its fast, lightly loaded output took several tiny time steps of the whole filter's matrix: 10 us of the clocked run cost 129 s against 80 s with the clock stopped (tt, one thread), and a whole run took over 20 minutes. A load on the inverter's output made it slower still. With the bridge reading the clk pin itself, the same 10 us took 87 s, with as many time points as without a clock. The clk pin of the view therefore has no transistor at its input; rst_n and range_lo, which switch once a run, keep theirs.

## the stopped clock still cut every transient's time step
The first CI run with the logic in the top level took 31.3 minutes against a budget of 30. The transients that never start the clock had become slower too: burst took 300 s a run against 140 s before. The fixture's pulse source held clk at 0 V, but a pulse source puts a breakpoint at every edge whatever its amplitude, so each 61 ns of every transient began with cut time steps. The clock and the reset release now start at tclk and trst, which default to 1 s, past every run, and only the start-up bench sets them. burst at tt then took 111 s. The same CI run also moved the rst_n-low sweeps out of the ac bench, which runs 27 times with its mismatch samples, into their own bench ac_reset at the three corners, and let drift and cm stop their sweeps at 10 MHz, since they read the passband and the -3 dB point only.
