# tuning loop: the master's own offset and chord error

The loop holds the master's chord gm over +-50 mV to 1/R_ref within 0.2% at the three corners, and a slave's small-signal gm at vcm lands 0.46 to 0.49% low, which is the chord error of the 100 mV V_R. Two effects of the master gmcell itself are larger than the loop's own errors, and neither is fixed in the loop.

Mismatch. With mismatch in the master gmcell as well, the slave's gm spreads by 1.9 to 2.5% (one sigma, two sets of 30 seeds at tt), against 0.36% from the loop's own devices. The master's input offset, about 1.2 mV, adds to the 50 mV that each main inverter sees, so it goes straight into the forced gm.

Cold corners. The chord error grows as the inverters move towards weak inversion. At ff with -40 C and 1.98 V (resistors and capacitors high) the slave's gm is 2.4% low, of which 0.35% is the loop, and at ss with -40 C and high resistors it is 2.3% low. The hot corners are within 0.1%.

Either needs a change of the plan. A larger V_R divides the offset's share but raises the chord error with its square. A master of several gmcells in parallel, with its output mirrors scaled to match, divides the offset by the square root of their number at about 20 uA a cell. A mirror ratio 1% above one would centre the chord error over the corners.
