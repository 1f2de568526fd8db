# model: long records at tt

These records run the behavioural model outside CI with `make model-hd3`, `make model-im` and `make model-blocker`. The parameters come from the model bench at tt (`signoff sim signoff/baregm.toml model --corner tt`, schematic blocks, commit 63c52ff). The model steps at 1 ns in the 4 MHz range, and every record starts 15 us after the tones, when the response has settled.

## HD3 against amplitude

A 1 MHz tone in the 4 MHz range, 10 us of record (build/model/hd3_amplitude.csv):

| Input, mVpp differential | 25 | 50 | 100 | 150 | 200 | 300 | 400 | 600 | 800 |
|---|---|---|---|---|---|---|---|---|---|
| HD3, dBc | -94.6 | -82.6 | -70.5 | -63.5 | -58.5 | -51.3 | -46.2 | -38.9 | -33.5 |

HD3 rises 12 dB for each doubling, as a cubic term gives, up to 400 mVpp. It reaches the specification's -40 dBc near 560 mVpp.

## Comparison with the transistors at 200 mVpp

tb/hd3.sp at tt (`signoff sim signoff/baregm.toml hd3 --corner tt`, extracted core) reads -68.7 dBc. The model reads -58.5 dBc, 10.3 dB higher, so the model is pessimistic for HD3 and its figure is no substitute for the hd3 bench.

The difference was traced node by node in the same transient with the node voltages written out:

| Node | Transistors | Model |
|---|---|---|
| V1 | -63.1 dBc | -62.5 dBc |
| X2 | -65.5 dBc | -62.5 dBc |
| V5 (output) | -68.7 dBc | -58.5 dBc |

At V1, where OTA1 dominates, the two agree within 0.6 dB, and from there the transistor ladder loses HD3 towards its output while the model gains it. The cause has not been found. These were checked and ruled out:
- the cells' static fit: a single gmcell driven by a 25 mV (half-circuit) sine at 1 MHz with its outputs held gives -67.0 dBc, against -66.5 dBc from the cubic and quintic terms that the model takes;
- the output voltage's part in a cell's current: a fit of gmcell's current to both its input and its output over +-150 mV gives cross terms of about 5% of the cubic term;
- the nonlinear loads of a node (cmquadx and the cells' gates and drains), about 5% of one cell's third-harmonic current;
- the nodes' common mode, which the differential model leaves out: it reaches 0.27 mV (V1) and 0.33 mV (X2) at 2 MHz in the transistor run, and through gm's dependence on common mode (0.14 /V, measured on gmin) it adds under -90 dBc.

With the gmcells' nonlinear terms set to zero the model still reads -59.5 dBc at the output, so the transistor ladder also takes away part of OTA1's own distortion, which the model does not. Until the cause is found the model's HD3, intermodulation and blocker figures are likely pessimistic, as HD3 is at 200 mVpp, and the hd3 bench is the figure of record.

## Two-tone intermodulation in the passband

Two tones of equal amplitude, 4 MHz range; IM3 is the larger product at 2 f1 - f2 or 2 f2 - f1 against one tone's output:

| Tones | Each tone, mVpp | IM3, dBc |
|---|---|---|
| 0.9 and 1.1 MHz | 100 | -64.3 |
| 0.9 and 1.1 MHz | 200 | -52.0 |
| 3.0 and 3.2 MHz | 100 | -52.9 |
| 3.0 and 3.2 MHz | 200 | -40.8 |

Near the edge the internal nodes swing more, and IM3 is about 11 dB higher than at 1 MHz.

## Blocker at twice the edge

A 200 mVpp tone at 0.99945 MHz with a 600 mVpp blocker at 7.99942 MHz, both on whole bins of a 65536-point spectrum at 4 ns (262 us of record; build/model/blocker_spectrum.csv):

| Figure | Value |
|---|---|
| Tone's gain with the blocker, against without | +0.56 dB |
| Rejection of the blocker against the tone | 49.1 dB |
| Largest other line | -55.7 dBc, at 2.998 MHz (the tone's third harmonic) |

The blocker raises the tone's gain by 0.56 dB and its third harmonic by 2.8 dB (against -58.5 dBc alone). Both follow from the cells' expanding cubic term at the nodes that carry the blocker, and like HD3 they are likely pessimistic.
