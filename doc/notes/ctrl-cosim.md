# baregm_ctrl's d_cosim view: double clock edges, and one analysis per run in Icarus

## ready after 679 cycles
The first cut of spice/ctrl.spice read its inverted pins with adc_bridge at 0.6 and 1.0 V. Between the two thresholds the bridge passes an unknown state, and Verilog takes 0 to x and x to 1 each as a posedge, so some clock edges counted twice: ready rose 678.8 periods after rst_n in place of 1026.8. The bridge now has one threshold (0.8 V, inside the inverters' rail-to-rail swing at 1.62 V), and the deck reads 1026.8 periods after rst_n (the 1027th clk edge) and 1029.4 after a 10 ns range_lo pulse (the 1030th), with ready low 0.6 to 0.9 ns after the pulse's edge, at tt, ss_cold and ff_hot.

## only the first analysis runs the logic in Icarus
With `simulation="ivlng"`, the vvp engine can start once in an ngspice process. A deck of op, op, ac and tran ran the logic in its first op only; every later analysis stopped with "This VVP simulation has already run and can not be reused" and a warning of 3/0 inputs and 1/0 outputs. `reset` before a single analysis is harmless. tb/ac.sp runs four analyses, so the Icarus view can't sit in the top level as it stands.

The same view built by Verilator (`make cosim-verilator`, build/cosim/baregm_ctrl.so, model line `simulation="$ROOT/build/cosim/baregm_ctrl.so"`) ran op, op, ac, reset and tran in one deck with the figures above unchanged. One input and one output vector keep vlnggen from reordering the pins.
