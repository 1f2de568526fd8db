# erramp: input pair out of saturation at ff_hot

With nfet_01v8 loads the first-stage diode sat at 0.69 V at ff_hot, while the LVT input pair's sources were only 0.73 V up, since the master's outputs are at 0.51 V and the LVT threshold there is 0.27 V. The input devices had 40 to 60 mV across them, the first stage had a gain near one, and the amplifier needed 12.8 mV at its input. That put gm 0.78% high at ff_hot, where the other corners were 0.42% low.

The loads are now nfet_01v8_lvt, two 4/20 devices in series, whose diode sits at 0.58 V at ff_hot. The input pair went from 40/2 to 10/8 at the same area, which raises its source-gate voltage by about 0.1 V. The input devices now keep 0.36 V at ff_hot and 0.75 V at ss_cold, and the amplifier's input is 0.2 to 0.6 mV at the three corners.
