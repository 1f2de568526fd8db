# model: long records at tt

These records run the behavioural model outside CI with `make model-hd3`, `make model-im` and `make model-blocker`. The parameters come from the model bench at tt (`signoff sim signoff/baregm.toml model --corner tt`, schematic blocks, commit 32a9754; `make model-hd3` at commit dc9fd51, with the logic in the top level, gave the same HD3 sweep), with the rail and each node's common mode as states. The model steps at 1 ns in the 4 MHz range, and every record starts 15 us after the tones, when the response has settled.

## HD3 against amplitude

A 1 MHz tone in the 4 MHz range, 10 us of record (build/model/hd3_amplitude.csv):

| Input, mVpp differential | 25 | 50 | 100 | 150 | 200 | 300 | 400 | 600 | 800 |
|---|---|---|---|---|---|---|---|---|---|
| HD3, dBc | -100.7 | -88.6 | -76.6 | -69.5 | -64.4 | -57.2 | -52.0 | -44.5 | -39.0 |

HD3 rises 12 dB for each doubling, as a cubic term gives, up to 400 mVpp; the ripple's share of the third harmonic grows as the square of the amplitude too, so it lowers every point by about 6 dB. It reaches the specification's -40 dBc near 760 mVpp. Without the rail and common-mode states the same records read -94.6, -82.6, -70.5, -63.5, -58.5, -51.3, -46.2, -38.9 and -33.5 dBc.

## Comparison with the transistors at 200 mVpp

tb/hd3.sp at tt (`signoff sim signoff/baregm.toml hd3 --corner tt`, extracted core) reads -68.7 dBc. The model read -58.5 dBc, 10.3 dB higher; with the rail and the nodes' common mode as states it reads -64.4 dBc, 4.3 dB higher, so the model is still pessimistic for HD3 and its figure is no substitute for the hd3 bench (model: HD3 10 dB above the transistors).

The difference was traced node by node in the same transient with the node voltages written out, against the model without the rail and common-mode states:

| Node | Transistors | Model |
|---|---|---|
| V1 | -63.1 dBc | -62.5 dBc |
| X2 | -65.5 dBc | -62.5 dBc |
| V5 (output) | -68.7 dBc | -58.5 dBc |

At V1, where OTA1 dominates, the two agree within 0.6 dB, and from there the transistor ladder loses HD3 towards its output while the model gains it.

The cause is found (model: HD3 10 dB above the transistors): a ripple at twice the tone on the internal rail VDDI and on the nodes' common mode, made by the blocks' even-order currents, which moves every cell's gm and cancels about two thirds of the ladder's third harmonic. The model had no state for either. Each check below is from the schematic blocks at tt, against tb/hd3.sp at tt written out to 10 us with every node (phasors over 5 to 10 us; the model over 15 to 20 us):
- the H3 phasor at each node, against three times the node's fundamental phase: transistors 12, -38, 16, 7 and 19 deg at V1, X2, V3, X4 and V5, the model 28, -3, 52, 41 and 44 deg; the difference is spread over every node, and no single injected current explains it;
- the input node: -83.5 dBc on the transistors, so cmterm and gmin's input do not shape OTA1's distortion;
- each block driven alone at 1 MHz with the node voltages of the transistor run (input and output swings, phases), without their third harmonic: every cell's current at 3 MHz is within 1.6 dB and 2 deg of the model's cubic and quintic terms, with the linear and cubic signs of all eleven cells as the model takes them; the quads and cancel cells give 0.005 to 0.023 nA against 0.6 to 4.3 nA from the cells; through the model's linear ladder these currents give -59.4 dBc at V5, the model's figure within 1 dB, so neither a dynamic nonlinearity nor the output swing explains the gap;
- the same drive with each node's common mode at 2 MHz (0.20 to 0.33 mV, as the transistor run has it): -64.0 dBc at V5;
- with VDDI's ripple at 2 MHz (452 uV on the transistors): -62.6 dBc at V5;
- with both: -63.0, -65.5, -70.3, -67.2 and -68.7 dBc at V1 to V5, the transistors' figures within 0.1 dB and their phases within 0.4 deg.

The earlier estimate of the common mode's part took gmin's sensitivity to its input common mode (0.14 /V) and left the rail out; gmcell's gm moves 1.0 /V with its input common mode and 3.5 /V with VDDI (AC at 1 MHz, 5 mV either side). The model now carries the rail and the nodes' common mode; its HD3, intermodulation and blocker figures remain pessimistic by what is left at 200 mVpp (4.3 dB), and the hd3 bench is the figure of record.

## Two-tone intermodulation in the passband

Two tones of equal amplitude, 4 MHz range; IM3 is the larger product at 2 f1 - f2 or 2 f2 - f1 against one tone's output:

| Tones | Each tone, mVpp | IM3, dBc |
|---|---|---|
| 0.9 and 1.1 MHz | 100 | -65.5 |
| 0.9 and 1.1 MHz | 200 | -53.1 |
| 3.0 and 3.2 MHz | 100 | -57.8 |
| 3.0 and 3.2 MHz | 200 | -45.6 |

Near the edge the internal nodes swing more, and IM3 is about 8 dB higher than at 1 MHz. Without the rail and common-mode states these read -64.3, -52.0, -52.9 and -40.8 dBc: the ripple at the tones' difference and sums lowers IM3 by 1 dB near 1 MHz and by 5 dB near the edge.

## Blocker at twice the edge

A 200 mVpp tone at 0.99945 MHz with a 600 mVpp blocker at 7.99942 MHz, both on whole bins of a 65536-point spectrum at 4 ns (262 us of record; build/model/blocker_spectrum.csv):

| Figure | Value |
|---|---|
| Tone's gain with the blocker, against without | +0.52 dB |
| Rejection of the blocker against the tone | 49.7 dB |
| Largest other line | -59.8 dBc, at 2.998 MHz (the tone's third harmonic) |

The blocker raises the tone's gain by 0.52 dB and its third harmonic by 4.7 dB (against -64.4 dBc alone). Both follow from the cells' expanding cubic term at the nodes that carry the blocker, and like HD3 they are likely pessimistic. Without the rail and common-mode states the record read +0.56 dB, 49.1 dB and -55.7 dBc.
