# model: integration step in Icarus

The first model integrated its node equations with classical Runge-Kutta at a step of 0.25 ns. The input node (10 kOhm against about 0.11 pF, a time constant near 1 ns) bounds an explicit method to a step well under 1 ns. Icarus took 366 us of CPU for each step, or 29 s for one 20 us pulse response, and the bench needs six of them at every corner.

The model now takes one linearised trapezoidal step: (m/h - J/2) dx = i(x), where i is the node equations, m the capacitance matrix and J their Jacobian at rest. The linear part is the trapezoidal rule, which is stable at any step, and the cells' cubic and quintic terms are taken at the start of the step. A step of 1 ns (4 MHz range) or 2 ns (2 MHz range) warps frequencies near the edge by about 5e-5 of themselves, and halving the step moves the edge at tt by 0.004%. One pulse response now takes 1.5 s.
