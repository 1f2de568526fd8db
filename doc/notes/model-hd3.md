# model: HD3 10 dB above the transistors

**Failure.** At 200 mVpp, 1 MHz, 4 MHz range, tt, the model's HD3 reads -58.5 dBc against -68.7 dBc from tb/hd3.sp (whole filter, schematic cells with the extracted core).

**Cause.** Second-order mixing that the model has no state for. Each cell's even-order current, from its supply and into its outputs' common mode, puts a ripple at twice the tone on the internal rail VDDI (452 uV at 2 MHz, far above the regulator loop's crossover) and on each node's common mode (0.20 to 0.33 mV, 0.44 to 0.73 of the rail's ripple and lagging it by 2 to 30 deg). Both move every cell's gm at 2 MHz: gmcell's gm moves 3.5 /V with VDDI and 1.0 /V with its input common mode (0.016 /V with its output common mode); gmin's 3.8 /V with VDDI and 0.15 /V with its input common mode. Mixed with the tone, this gives each cell a current at 3 MHz as large as its own cubic term, and at the nodes it cancels about two thirds of the third harmonic that OTA1 and the gmcells make.

**Evidence.** Every block of the ladder (eleven cells, cmterm, the five quads, the three cancel cells, schematic) was driven alone at the tt operating point with the voltages that tb/hd3.sp puts on its nodes, without their third harmonic, and its current at 3 MHz was taken through the model's own linear ladder to every node:

| Node | Transistors | Model | Blocks, tone only | With node common mode at 2 MHz | With VDDI at 2 MHz | With both |
|---|---|---|---|---|---|---|
| V1 | -63.1 dBc | -62.5 dBc | -65.8 dBc | -63.3 dBc | -65.5 dBc | -63.0 dBc |
| X2 | -65.5 dBc | -62.5 dBc | -65.6 dBc | -66.3 dBc | -66.2 dBc | -65.5 dBc |
| V3 | -70.4 dBc | -62.3 dBc | -64.4 dBc | -67.4 dBc | -68.0 dBc | -70.3 dBc |
| X4 | -67.2 dBc | -57.1 dBc | -58.3 dBc | -63.1 dBc | -61.7 dBc | -67.2 dBc |
| V5 | -68.7 dBc | -58.5 dBc | -59.4 dBc | -64.0 dBc | -62.6 dBc | -68.7 dBc |

With both ripples the blocks give the transistors' HD3 at every node within 0.1 dB and their phase within 0.4 deg. With the tone alone they give the model's figures within 1 dB. The model's linear ladder, its cubic and quintic terms and the signs of all eleven cells are therefore right, and the missing 10 dB is the rail and the nodes' common mode at 2 MHz.

**Fix.** The model needs a state for VDDI and one for each node's common mode: the rail driven by the blocks' even-order supply current against the rail's admittance in the whole filter, each node's common mode by the even-order output currents and the rail against the node's common-mode admittance, and each cell's gm scaled by 1 + a_r r + a_i c_in. The parameters come from the block deck (supply and common-mode currents against the input in its large-signal sweep, gm against VDDI and input common mode) and from the whole filter (admittance of the rail and of each node's common mode at 2 MHz). Until the model carries them, its HD3, intermodulation and blocker figures stay pessimistic and tb/hd3.sp is the figure of record.
