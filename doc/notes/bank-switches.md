# banks: edge ratio of the two ranges

With each bank equal to its node's whole 4 MHz value, the 2 MHz edge came out 1.926 MHz and the ratio of the edges 2.058, outside 2.00 +- 2% (R2). A connected bank unit also brings its switches' channels and the junctions at its plates, 71 fF a side against 18 fF when parked (tb/nodecap.sp), so every bank was about 3% too large.

scripts/caps.tcl now takes each unit's connected excess away from its mim pair. The ratio became 2.026 at tt.
