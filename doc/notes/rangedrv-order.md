# rangedrv: gate order rested on loading

The first range driver took connb from the connect NOR through one inverter and conn through two, and fed only conn back to the park NOR. Its drivers were sized well above the load, so the edges were 0.1 to 1.1 ns, and the smallest break-before-make gap was 0.94 ns at ff_hot. The gap was positive only because connb, with the lighter load, happened to switch before conn. A heavier connb bus or a slower connb driver would have let park turn on while connb was still low.

The cause was a feedback path that sensed one gate of a pair while the other gate of the pair could lag it.

The fix chains each group in series: the NOR drives conn (or park), conn drives connb (or park drives parkb), and only that last gate returns through a long-channel delay inverter (L = 4 um) to the other NOR. The order of all four gates now follows from the circuit, not from the loads. The conn driver was cut to 4 um and 12 um, which gives edges of 1.9 to 2.8 ns into the 34 bank units. The smallest gap is now 2.2 ns at ff_hot and 3.7 ns at ss_cold.
