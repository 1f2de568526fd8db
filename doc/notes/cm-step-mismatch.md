# cmterm: the common-mode step under mismatch at the slow, cold corners

The row cm_step_mismatch (tb/cm.sp, 100 mV of input common mode either way) met its 0.3 dB at ss_cold on average but not in every sample, and failed at the crossing ss, -40 C, 1.62 V with resistors and capacitors high. Every figure below is from the schematic, with the tuning loop closed; the crossing runs from a scratch copy of signoff/baregm.toml with that corner added.

| Run (bench cm, 30 fixed-seed samples) | nominal | worst | mean | sigma |
|---|---|---|---|---|
| ss_cold, first cut | 0.137 dB | 0.341 dB | 0.137 dB | 0.079 dB |
| crossing ss, -40 C, 1.62 V, passives high, first cut | 0.267 dB | 0.641 dB | 0.267 dB | 0.127 dB |
| ss_cold, new cmterm | 0.036 dB | 0.045 dB | 0.038 dB | 0.003 dB |
| crossing, new cmterm | 0.042 dB | 0.073 dB | 0.047 dB | 0.009 dB |

## Where the step acted

A diagnostic deck (outside CI) took the same 30 samples at the crossing. For each step it printed the input common mode, OTA1's gm from its devices, and the 100 kHz gain split three ways: source to input node (the mixer's 10 kOhm against cmterm), input node to V1 (OTA1 into V1), and V1 to the output (the ladder with its cmquads). With the -100 mV step, which was the worse one:

| Block | nominal | 30 samples | what moves it |
|---|---|---|---|
| cmterm's division of the differential signal | -0.03 dB | -0.38 to +0.28 dB | mismatch |
| OTA1, gm against its input common mode | +0.30 dB | +0.25 to +0.37 dB | the corner |
| ladder after V1 (cmquad, V1 common mode) | 0.00 dB | -0.00 to +0.06 dB | small |

cmterm let 21 to 24 mV of the 100 mV step through to OTA1, as designed (400 uS a side against 100 uS).

- OTA1 accounts for the nominal figure. At ss, -40 C, VDDI is 1.36 V against thresholds of 0.56 and 0.69 V, so each device has about 60 mV of overdrive, in moderate inversion. gm_n rises and gm_p falls by about 30% over 21 mV. Their sum has its minimum near gmin's own trip point, about 0.64 V, but cmterm held the input at 0.62 V, on the steep side of the minimum. The -23 mV step raised gm by 3.7%, and the +21 mV step lowered it by 0.5%. Mismatch of gmin's small devices only spread this by 0.03 dB (one sigma).
- cmterm accounts for the spread. Its differential conductance was a diode (200 uS) less a cross inverter (200 uS). Mismatch of those two L = 0.5 um devices, also in moderate inversion, moved the input node's differential conductance from its nominal 8 uS (the gds) to anywhere from -9 to +22 uS a side. That changed the division from 0.82 to 1.10 across samples, and the residual rose or fell steeply with the common mode. In sample 10 it added 0.28 dB to OTA1's 0.37 dB. The same mismatch put 13 mV (one sigma) of differential offset on the input.
- The ladder's CMFF is negligible. V1's common mode moved by 2 mV.

## Fix

cmterm now senses the input common mode with two res_high_po resistors of 400 kOhm, inp to cm and inn to cm. It drives it back with injection inverters whose gates are on cm and whose drains are on inp and inn. The inverters see no differential signal, so the differential conductance is their gds and 2.5 uS of resistor a side. It is linear and holds no difference of large mismatched terms. Mismatch of the inp and inn groups now makes an input offset and nothing else.

Each injection unit is four fingers of gmin's 0.5/2.2 um unit at L = 1 um, eight a side. It has gmin's trip point, so the input common mode sits where OTA1's gm is flattest, and follows that point over the corners: 0.633 V at the crossing, 0.663 V at ss_cold, 0.606 V at tt, 0.546 V at ff_hot. The eight units give 690 uS a side at the crossing and 880 uS at tt, so a 100 mV step reaches OTA1 as 9 to 12 mV. At the crossing OTA1's part fell from +0.30 dB to +0.04 dB, and cmterm's from up to 0.38 dB to under 0.01 dB.

Costs, schematic:
- The input node's differential conductance is now the injection drains' gds plus the resistors, 11 uS a side at the crossing and 15 uS at tt, against 8 uS before. The input keeps 0.90 of the source signal at the crossing, where it kept 0.925, and 0.87 at tt. This is a fixed loss, and no row judges the absolute gain.
- The gates sit on cm, not on the inputs, so the input capacitance fell. The input pole went from 34 to 40 times the edge at tt, from 27 to 32 at ss_cold, and from 45 to 53 at ff_hot (tb/inpole.sp).
- cm has 200 kOhm against about 1 pF of gates, a pole near 1 MHz. The input's common-mode loop has a DC gain of about 8 and crosses over near 8 MHz, below the input node's own pole. An AC run of the input common mode against the source's (outside CI) reads 0.10 at 10 kHz at tt and 0.11 at ff_hot. It peaks at 0.78 near 38 MHz, so it never exceeds 1 and the loop does not ring.
- Output noise at ff_hot (stretch row, tb/noise.sp) went from 154.5 to 158.7 uVrms. The injection units carry more gm than the old pair, and all of their noise lands on the inputs.
- Supply current at tt (tb/startup.sp) went from 0.38 to 0.43 mA.

## Rows kept, schematic, after the change

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| cm, nominal / worst of 8 samples | 0.022 / 0.026 dB | 0.036 / 0.045 dB (30) | 0.103 / 0.113 dB |
| inpole, pole over edge | 40.2 | 31.8 | 52.6 |
| ac, ripple_hi nominal / worst of 8 | 0.41 / 0.50 dB | 0.60 / 0.70 dB | 0.48 / 0.55 dB |
| ac, ripple_lo nominal / worst of 8 | 0.57 / 0.62 dB | 0.44 / 0.52 dB | 0.92 / 0.95 dB |
| ac, edge_hi and edge_lo (tt row) | 3.99 and 2.00 MHz | | |
| hd3 | -68.6 dBc | -57.5 dBc | -57.3 dBc |

ff_hot is now the worst corner of cm_step. There, OTA1's gm rises with its common mode (n stronger than p at 0.55 V), by 0.9% for 11 mV.
