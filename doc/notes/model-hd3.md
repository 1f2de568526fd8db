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

**Fix.** The model now has a state for VDDI and one for each node's common mode. The blocks' even-order currents (the order-2 terms of the block deck's large-signal sweep: into each side of the driven node, and from the rail, for gmcell, gmin, the quads, the cancel cell and cmterm) drive them through the whole filter's admittance between the rail and the five nodes' common mode at 2 MHz. The model bench measures that admittance by driving 1 A at 2 MHz into each of the six ports in turn through a probed copy of the ladder. Each gmcell's gm is scaled by 1 + a_r r + a_i c_in, and gmin's by 1 + a_r1 r, from the block deck's gm with the rail or the input common mode 5 mV either side (3.51, 1.03 and 3.81 /V at tt). The admittance is not diagonal: C2 and C4 couple the common mode of V1, V3 and V5 (0.6 and 1.8 pF), the cells couple neighbouring nodes' common mode by about 1 pF of the other sign, and every node's common mode loads the rail.

**Result.** At 200 mVpp, 1 MHz, tt (`signoff sim signoff/baregm.toml model --corner tt`, schematic blocks, then `make model-hd3`), the model gives VDDI 452 uV at 2 MHz, the transistors' 452.5 uV within 2 deg, and each node's common mode within 10% and 7 deg of tb/hd3.sp's (its deck on the model bench's netlist, 10 us with the nodes written out, -68.7 dBc at V5). Its HD3 is -64.4 dBc against -68.7 dBc: 6 dB of the 10 dB are recovered. With the rail alone the model reads -62.9 dBc at V5 (the blocks: -62.6 dBc).

**Left open.** The remaining 4.3 dB is not in the ripples. A gmcell driven alone with 25 mV a side at 1 MHz and 0.3 mV of input common mode, or 0.45 mV on its rail, at 2 MHz gives a 3 MHz current within 2% of a_i c gm v/2 and a_r r gm v/2, and no 3 MHz change with its output common mode. With the ripples' share as the model gives it, the transistors' output implies a third harmonic from the cells alone 14 deg from the model's at V5, and the cancellation of about two thirds turns that into 4 dB. The model's cubic and quintic terms come from a DC fit of order 5 over 150 mV a side; one of order 9 moves the HD3 by 0.6 dB, so the fit's order is not the cause either. tb/hd3.sp stays the figure of record for HD3, and the model's intermodulation and blocker figures stay pessimistic by about as much.
