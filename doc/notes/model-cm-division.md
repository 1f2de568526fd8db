# model: the input common mode through cmterm

The first block deck read cmterm's common-mode admittance at 1 MHz, with the cells' other figures. It read 472 uS and -68 pF a side at tt. cmterm senses its inputs through two 400 kOhm res_high_po resistors into the gates of its inverters, about 1.5 pF, so its common-mode conductance falls above about 0.5 MHz, and the negative capacitance is that pole seen from its inputs.

The common-mode benches step the mixer's common mode at DC, so the model takes the division at DC. The deck reads the admittance of cmterm and of gmin's input at 1 kHz (887 uS a side at tt), and the model sets the input common mode to the mixer's step times 1/(1 + R_s g), 0.10 at tt.
