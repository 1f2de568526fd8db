# baregm_ctrl flow: the output's budget ate the crossing bound

The first flow run closed with -3.81 ns of setup slack at the slow corner. The bound of 10 ns on paths from the range_lo catchers into clk also covered the path from the catchers through the AND gate to the ready pin, and the output delay of a fifth of the period (12.22 ns) was taken from it, which left -2.22 ns of required time against 1.59 ns of arrival. That path is asynchronous to clk by design: it is how ready falls within a gate of a range_lo edge.

The SDC now bounds the catchers-to-ready path on its own, at the output's budget plus 10 ns. The worst setup path is then that bound, 8.07 ns of slack at the slow corner, and the clk paths keep over 46 ns.

With range_vlo's catchers (a second clock, range_vlo_edge, bounded as range_edge is) the flag is an OR of four, one more level on the catchers-to-ready path: `make flow` closed with 0 routing violations and 7.22 ns setup and 0.63 ns hold slack at the slow corner, 9.20 and 0.16 ns at the fast, the worst setup path being rose_vlo to ready.
