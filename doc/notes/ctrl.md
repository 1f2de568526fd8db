# baregm_ctrl: ready timer, synchronisers and short range pulses

The banks follow range_lo and range_vlo through rangedrv with no clock, so every edge of either pin that the banks see retunes the filter, however short the pulse. A plain two-flop synchroniser samples range_lo once a clock (61.1 ns) and misses a pulse that falls between two samples, which would leave ready high over a filter whose rail is moving.

baregm_ctrl therefore catches the edges themselves. Two flops clocked by range_lo, one on each edge, with their data tied high, set a flag that two clk stages bring into the clock domain. A third stage clears the catchers one cycle after ready's register has dropped, and the count restarts once they are released. ready is that register ANDed with the inverse of the flag, so it falls within a gate of any range_lo edge and rises only on a clk edge.

range_vlo has a pair of catchers of its own, clocked by range_vlo, and the flag is the OR of the four. The pins are not merged before the catchers: an XOR of the two would glitch when both move, and would not move at all when both move in one step (4 MHz to 1 MHz), which the banks do see. An edge of range_lo while range_vlo is high restarts ready too, though the banks do not move: ready is low for 1030 cycles after any edge of either pin, as the pins' table says.

Timing, from the register-level bench (tb/ctrl/tb_ctrl.sv) and the d_cosim deck (tb/ctrl.sp):
- ready rises on the 1027th rising clk edge after rst_n rises (two synchroniser stages, then one cycle while the catchers are cleared, then 1024 counted cycles): 62.7 us at 16.368 MHz.
- ready rises on the 1030th rising clk edge after an edge of range_lo or range_vlo, or of both at once: 62.9 us.
- ready falls within two gates of rst_n falling or of an edge of either pin, with the clock running or stopped.

Pulses and edges that are not caught on their own:
- An edge that comes while the catchers are held clear (from the third clk edge after a caught edge until the sixth, or within three clk edges of the reset release) is not caught. The count starts only after that window, so ready still rises at least 1024 cycles after such an edge.
- A pulse narrower than the catcher flops' minimum clock pulse width is not sure to set a catcher: 0.33 ns high and 0.46 ns low for dfrtp_1 with sharp edges in the slow Liberty (ss, 100 C, 1.60 V), about the same for dfrtn_1.
- An edge of either pin during reset is not caught; ready is low through reset and counts from the release.

An edge that arrives within a few picoseconds of the clk edge on which ready's register rises can let ready pulse high for that long before the flag takes it low.
