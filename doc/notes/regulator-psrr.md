# regulator: supply rejection of the rail

Failure. The pass gate was the output of the error amplifier's second stage, an NMOS common-source device on its 2.5 uA load with the Miller capacitor back to the first stage. Above the loop's crossover the Miller capacitor makes that output a diode to ground, so the gate held still against ground while vdd moved the pass device's source. VDDI/vdd was -3.1 dB at 100 kHz and -0.04 dB at 1 MHz at tt, and the psrr bench (tb/psrr.sp, extracted core) read VDDI's worst rejection as -0.3 dB at tt (the rail peaked above vdd near 400 kHz) and +1.5 dB at ss_cold. With 8 mismatch samples at tt the differential output rejected vdd by only 25.6 dB (at 2.5 to 4 MHz). At ss_cold the pass device (100/0.5) was in triode, Vsd 0.19 V against a Vdsat of 0.29 V, with gds 2.1 mS against gm 3.6 mS.

Cause. A ground-referenced gate drive, and a pass device too narrow for the 0.2 V that the binding corner leaves it.

Fix. The pass gate pg is now held from vdd. A PMOS diode MPD, one finger of the pass device (12/1 against 80 fingers, 960/1), carries the current that an NMOS driver MN4 (2/8) sinks, and the pass device mirrors it 80 times. pg then follows vdd at every frequency, through 1/gm of the diode, with its pole near 4 MHz, well above the loop's crossover. The error amplifier is unchanged and stays compensated by its Miller capacitor at its own ground-referenced output, which now only drives MN4's gate. Since MN4 inverts once more, the amplifier's inputs are exchanged in spice/core.spice (mon to its non-inverting input). MN4's L of 8 um keeps its own gds, which pg's move with vdd would turn into a supply path, near 0.2 uS. MN4's gm times 80 is close to the old pass device's gm, so the crossover stays near 60 to 80 kHz. The pass device's L went from 0.5 to 1 um for its gds, and its width from 100 to 960 um for a Vdsat of 0.13 V at ss_cold, which leaves Vsd - Vdsat = 65 mV there (0.198 V against 0.133 V, schematic, op). The driver carries 8.3 uA at tt, 10.2 uA at ss_cold and 6.7 uA at ff_hot.

## Failures on the way

- Loop polarity. With the amplifier wired as before, the loop latched with the driver's input at vdd and VDDI at 1.43 V (tt). The NMOS driver inverts once more than the old direct drive. Fix: the amplifier's inputs exchanged.
- Start-up stall. The diode holds pg at vdd - |Vtp| until a driver conducts, so during the supply ramp the pass device stayed off until the bias mirrors came up, near 1.1 V of vdd at tt. The loop bench's settling transient then took 160 s at tt, with time steps of 0.5 ns while floating nodes dipped 0.28 V below ground. Fix: MP3, a 0.42/8 pfet_01v8_lvt from vdd to the start-up sense node su with its gate on VDDI, pulls su up as soon as vdd exceeds a threshold while VDDI is low. MN2 then pulls pg low and VDDI rises with vdd from about 0.5 V of supply, as it did with the old pass gate. Once VDDI is up MN1 holds su low against it; MP3 carries under 1 uA at ff_hot and is off at ss_cold, where VDDI is 0.2 V under vdd. The transient then took 12 s.
- Finger width in the layout: see core-layout.md.

## What limits the rail's rejection at ss_cold

Above the loop's crossover VDDI/vdd is gds/(gds + g_load) of the pass device against the rail's load, about 3.5 mS, and the 51 pF of decoupling adds only above some MHz. At ss_cold the pass device keeps only 0.2 V, so its gds stays near 0.7 mS and the rail's rejection is about 16 dB from 150 kHz to 10 MHz. Trials on the schematic at ss_cold (op and ac, the rail's worst rejection over 10 kHz to 10 MHz):

| pass device | Vdsat | gds | VDDI rejection |
|---|---|---|---|
| 600/0.5 | 0.123 V | 1.06 mS | 13.4 dB |
| 1000/0.5 | 0.099 V | 1.02 mS | 13.5 dB |
| 1000/0.75 | 0.116 V | 0.76 mS | 15.3 dB |
| 1000/1 | 0.131 V | 0.68 mS | 15.9 dB |
| 2 x 1000/1 | 0.098 V | 0.53 mS | 16.4 dB |
| 2 x 1000/2 | 0.137 V | 0.49 mS | 15.6 dB (phase margin 65 deg) |

Width beyond 1000 um at L = 1 gains little, since the loop's own peaking just above crossover sets the worst point, so the design stays at 960/1. Two trials with the final driver (schematic, nominal, worst of the rail's rejection at tt, ss_cold and ff_hot) did not change that:

| trial | tt | ss_cold | ff_hot |
|---|---|---|---|
| final, 960/1 | 27.8 dB | 15.9 dB | 29.1 dB |
| 2 x 960/1, same diode (ratio 160) | 25.3 dB | 16.8 dB | 26.4 dB |
| 960/1 with feed-forward: 267 kOhm from vdd, mirrored twice into pg | 24.0 dB | 17.7 dB | 27.0 dB |

The second device raises the loop's crossover to 105 to 130 kHz, and its peaking costs more at tt and ff_hot than the lower gds gains at ss_cold. The feed-forward current, (vdd - Vgs)/R into pg, lowers the diode's current as vdd rises and so cancels 0.3 mS of the pass device's gds, but gds is 0.68 mS at ss_cold and 0.08 to 0.11 mS elsewhere, so it over-cancels at tt and ff_hot, and above 4 MHz at ss_cold the cancellation lags. Neither reaches 20 dB at ss_cold, and neither is built. A MIM capacitor from VDDI to pg (two to six units, 3.6 to 10.8 pF) made the rail worse, 6.6 to 4.7 dB at ss_cold: pg carries vdd's ripple, so the capacitor couples it into VDDI and lowers the pass device's source-gate swing exactly as a larger gds would. The aim of 20 dB for the rail itself is met at tt and ff_hot, not at ss_cold. The differential output, which the rows judge, meets 40 dB at every corner in the 8 samples of the row, with 0.95 dB to spare at ss_cold. Another draw of 16 samples at ss_cold (signoff sim --seed 2, extracted core) read 40.14 to 58.74 dB (sigma 4.45 dB), so the row holds at ss_cold with little margin, and a larger population would have samples under 40 dB. The rail's own rejection is printed by the stretch row vddi_psrr.

## Runs

signoff sim signoff/baregm.toml, extracted core, the rest on its schematic:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| psrr, psrr_db (nominal) | 88.5 dB | 80.8 dB | 90.2 dB |
| psrr, psrr_db (8 samples, worst) | 50.8 dB | 40.95 dB | 52.3 dB |
| psrr, vddi_psrr_db (nominal) | 23.5 dB at 5 MHz | 15.8 dB at 251 kHz | 24.4 dB at 4 MHz |
| loop, phase and gain margin | 83.4 deg, 33.1 dB | 83.3 deg, 36.4 dB | 85.2 deg, 32.7 dB |
| startup, startup_us | 14.1 us | 13.9 us | 17.2 us |
| startup, idd_ma | 0.903 mA | 0.935 mA | 0.828 mA |
| burst, step and settling | 1.91 mV, 2.35 us | 1.68 mV, 1.93 us | 1.82 mV, 2.65 us |
| ac, edge_hi and edge_lo | 3.973, 1.9865 MHz | 5.352, 2.684 MHz | 2.992, 1.496 MHz |
| tune_op, gm_error_pct | -1.05% | -1.12% | -1.16% |

edge_hi at tt moved from 3.976 to 3.973 MHz. The loop's DC gain is kept, and the shift is the error amplifier's systematic input offset, about 0.3 mV, which adds to the forced gm now that the inputs are exchanged where it subtracted before (tune_op ea_input_mv -0.32 mV at tt against +0.33 mV, gm_error_pct -1.05% against -0.98%).

At the six crossings of doc/crossings.md (a scratch copy of signoff/baregm.toml with those corners, extracted core, nominal, outside CI):

| crossing | loop margins | startup_us | idd_ma | vddi_psrr_db | psrr_db |
|---|---|---|---|---|---|
| ss_m40_198 | 83.8 deg, 31.0 dB | 11.4 us | 0.781 mA | 22.9 dB | 87.8 dB |
| ff_85_162 | 84.0 deg, 32.8 dB | 19.2 us | 0.977 mA | 23.8 dB | 89.4 dB |
| ss_85 | 83.0 deg, 31.3 dB | 16.1 us | 0.965 mA | 23.4 dB | 88.5 dB |
| ff_m40 | 84.9 deg, 29.5 dB | 12.4 us | 0.806 mA | 23.4 dB | 88.5 dB |
| ss_cold_phigh | 86.5 deg, 29.0 dB | 13.1 us | 0.698 mA | 20.5 dB | 85.8 dB |
| ff_hot_plow | 83.5 deg, 30.0 dB | 18.3 us | 1.169 mA | 24.3 dB | 89.4 dB |

The loop bench's operating VDDI is within 0.004 mV of its settled VDDI at each of them. Mismatch was not run at the crossings.

`signoff run signoff/core.toml` passes on the redrawn core: DRC clean, LVS match, the planted R_ref short caught, core_loop_phase_margin 83.3 to 85.2 deg at the three corners.

The psrr bench costs about 15 s a run (one ac sweep of the whole filter, 61 points); its rows take 27 runs in CI, about 7 CPU-minutes.
