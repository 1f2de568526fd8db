# model bench: a comparison in an ngspice control block

The filter deck of the model bench first found the range of each operating point with `let lo = op1.v(range_lo) > op1.v(vdd)/2`. In an ngspice control block `>` redirects the command's output to a file, so `lo` took the value of `op1.v(range_lo)` and no range matched. The deck uses the operator `gt`, and the bench fails unless it finds exactly one operating point in each range.
