# baregm_ctrl: ready timer, synchronisers and short range_lo pulses

The banks follow range_lo through rangedrv with no clock, so every range_lo edge that the banks see retunes the filter, however short the pulse. A plain two-flop synchroniser samples range_lo once a clock (61.1 ns) and misses a pulse that falls between two samples, which would leave ready high over a filter whose rail is moving.

baregm_ctrl therefore catches the edges themselves. Two flops clocked by range_lo, one on each edge, with their data tied high, set a flag that two clk stages bring into the clock domain. A third stage clears the catchers one cycle after ready's register has dropped, and the count restarts once they are released. ready is that register ANDed with the inverse of the flag, so it falls within a gate of any range_lo edge and rises only on a clk edge.

Timing, from the register-level bench (tb/ctrl/tb_ctrl.sv) and the d_cosim deck (tb/ctrl.sp):
- ready rises on the 1027th rising clk edge after rst_n rises (two synchroniser stages, then one cycle while the catchers are cleared, then 1024 counted cycles): 62.7 us at 16.368 MHz.
- ready rises on the 1030th rising clk edge after a range_lo edge: 62.9 us.
- ready falls within a gate of rst_n falling or of a range_lo edge, with the clock running or stopped.

Pulses and edges that are not caught on their own:
- An edge that comes while the catchers are held clear (from the third clk edge after a caught edge until the sixth, or within three clk edges of the reset release) is not caught. The count starts only after that window, so ready still rises at least 1024 cycles after such an edge.
- A pulse narrower than the catcher flops' minimum clock pulse width is not sure to set a catcher: 0.33 ns high and 0.46 ns low for dfrtp_1 with sharp edges in the slow Liberty (ss, 100 C, 1.60 V), about the same for dfrtn_1.
- An edge during reset is not caught; ready is low through reset and counts from the release.

An edge that arrives within a few picoseconds of the clk edge on which ready's register rises can let ready pulse high for that long before the flag takes it low.
