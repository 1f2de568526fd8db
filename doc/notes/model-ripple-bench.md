# model: the rail and common-mode states in the bench

**Failure 1.** With the rail and the five nodes' common mode as states the model has twelve states, and one pulse response took twice as long in Icarus (about 10 s against 5 s at tt). The model bench took 3 min at tt, over its budget of about 2.5 min a corner.

**Cause.** The step multiplied the full 12 by 12 step matrix each step. At rest the even-order currents and the gm's scaling have no linear part, so the ladder's block and the rail's block of that matrix do not couple, and half the products were by zero.

**Fix.** The step multiplies the two blocks alone, and the model stops if the blocks couple. The pulse responses are unchanged to the last digit written, and the bench takes 105 s at tt.

**Failure 2.** The probes' runs at 2 MHz, placed ahead of tb/ac.sp's own analyses, broke the bench: ngspice named tb/ac.sp's operating points after the probes' AC plots, and the bench found no op1 or op2.

**Cause.** ngspice numbers its plots in the order of the analyses, so the names that the bench reads depend on what ran first.

**Fix.** The probes' runs come after tb/ac.sp and the operating-point readout, with the 4 MHz range set again and the circuit reset, and they run with KLU, which takes about 5 s a run on the whole filter against 7 s.
