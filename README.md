# baregm-ladder

baregm-ladder is a fifth-order elliptic Gm-C low-pass channel filter for the low-IF path of a GNSS receiver in SKY130. It simulates a doubly terminated LC ladder with Nauta inverter transconductors whose input common mode is cancelled by common-mode feedforward (CMFF). The passband edge is 4.00 MHz, or 2.00 MHz while `range_lo` is high. A master transconductor, forced to gm = 1/R against a res_high_po resistor, sets the rail VDDI of every inverter, so the edge follows 1/(R C) from 1.62 to 1.98 V and -40 to 85 C.

```
 mixer model        baregm (every inverter on VDDI)                                 ADC stand-in
 10k/side  inp,inn +------+  +------+  +------+  +-------+  +------+  +-------+  +------+ outp,outn
 ---/\/\----------+|cmterm|->| OTA1 |->|  V1  |<>|  X2   |<>|  V3  |<>|  X4   |<>|  V5  |-- 1 pF/side
                   +------+  | gmin |  | OTA2 |  |OTA3ab |  |      |  |OTA5ab |  | OTA7 |
                             +------+  +------+  |OTA4ab |  +------+  |OTA6ab |  +------+
          a cmquad on every node; a base MIM pair on every node and a bank that range_lo adds;
          a cancel cell on X2, V3 and X4 that range_lo switches in
 range_lo --> rangedrv (static, break-before-make, on VDD) --> capsw units of the banks
 iref --> mirrors --> R_ref --> master (12 gmcells + 12 cmquads) + R_L --> erramp (two-stage Miller)
          --> passdev (PMOS pass, 51 pF, start-up) --> VDDI          vcmgen --> vcm
```

## Results

Figures come from `signoff run signoff/baregm.toml` on the schematic (no layout is drawn yet), with the tuning loop closed. The worst corner of tt, ss_cold (ss, 1.62 V, -40 C, passives low) and ff_hot (ff, 1.98 V, 85 C, passives high) is given, and the mismatch rows take eight fixed-seed samples at tt.

| Figure | Result | Limit | Worst at | Bench | Source |
|---|---|---|---|---|---|
| Passband edge, 4 MHz range | 3.99 MHz | 3.80 to 4.20 MHz | tt | ac | schematic |
| Passband edge, 2 MHz range | 2.00 MHz | 1.90 to 2.10 MHz | tt | ac | schematic |
| Passband edge, mismatch | 3.93 to 4.05 MHz, 1.97 to 2.03 MHz | as above | tt, 8 samples | ac | schematic |
| Passband edge spread, one sigma (`make spread`) | 0.96% (4 MHz), 0.95% (2 MHz) | goal 1% | tt, 30 samples | ac | schematic |
| Edge drift over supply and temperature | 4.8% | 10% | ff_hot, 85 C, 1.98 V | drift | schematic |
| Passband ripple, 4 MHz range | 0.60 dB | 1.0 dB | ss_cold | ac | schematic |
| Passband ripple, 2 MHz range | 0.62 dB (0.77 dB in 8 samples) | 1.0 dB | ff_hot | ac | schematic |
| Stopband, 1.6 to 10 times the edge | 44.6 dB | 40 dB | ff_hot, 4 MHz range | ac | schematic |
| Gain change for a 100 mV common-mode step | 0.17 dB | 0.3 dB | ff_hot | cm | schematic |
| HD3, 200 mVpp at 1 MHz | -51.4 dBc | -40 dBc | ff_hot | hd3 | schematic |
| Supply current | 0.86 mA | 1.8 mA | tt | startup | schematic |
| Rejection of a tone at twice the edge | 47.0 dB (48.5 dB at tt) | 40 dB | ff_hot | tone | schematic |
| Tuning loop phase and gain margin | 80.4 deg, 34.4 dB | 45 deg, 10 dB | tt, ff_hot | loop | schematic |
| Start-up after a 10 us supply ramp | 20.6 us | 50 us | ff_hot | startup | schematic |
| Output noise, 10 kHz to 4 MHz (stretch) | 155 uVrms | 150 uVrms | ff_hot | noise | schematic, estimated from .noise |
| Model edge against the transistors | not built | 3% | | model | |
| Control logic, its bench and flow | not built | | | logic, flow | |

The rows of the design review (R1 to R7 and the later cases) are rows of the same configuration, listed in doc/design_review.rst. Every figure that is not met yet, and every part not built yet, stands in signoff/pending, which CI prints.

## Use

The project needs ngspice, xschem, Magic, Netgen, KLayout, tclsh 8.6 with tcltest and tcllib, GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off tool, which runs every bench at every corner and judges each figure against the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

Build every netlist and the core's layout, and run the sign-off of each configuration in signoff/ (baregm.toml, the filter on its benches; core.toml, the drawn core's DRC, LVS and loop):

    make

Run the tests (the Tcl cases of the measurement scripts, then the sign-off):

    make test

While designing, one bench at one corner is `make sim BENCH=ac CORNER=tt`. `make caps` sizes the MIM capacitors from the prototype (`make prototype`) and the cells' capacitance at tt, and `make cases` writes the measurement test inputs; their outputs are committed. `make layout` draws the core into build/layout (layout/core.tcl in Magic) and `make layout-png` redraws doc/img/core_layout.png from it. Outside CI, `make spread` runs the ac bench with 30 mismatch samples at tt and at ss_cold and prints the edges' mean, one sigma and extremes (doc/notes/master-offset.md), and `make crossings JOBS=4` then `make crossings-report` run the shortest benches at the crossings and rewrite doc/crossings.md.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: gmcell, gmin, cmquad, cmquadx, cancel, cmterm, capsw, rangedrv, mirrors, rref, rl, erramp, passdev, vcmgen |
| spice/ | the drawn core (baregm_core: master, R_ref, R_L, error amplifier, pass device, OTA2 and OTA7), the ladder and the top level (baregm), with the generated element values |
| layout/ | the Magic script that draws the core with the kit's generators, and the script of its picture |
| tb/ | one ngspice deck a bench, and the fixture that they share |
| scripts/ | Tcl synthesis and measurements, with their tcltest cases in scripts/tests/ |
| tests/cases/, tests/faults/ | generated test inputs, and the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | Differential input from the mixer, 10 kOhm a side, common mode at vcm |
| outp, outn | out | Differential output into 1 pF a side |
| vcm | out | Trip point of the ladder's nodes, for the mixer's output common mode (high-impedance load only) |
| iref | in | 10 uA reference current flowing into the pin |
| range_lo | in | Static, high for the 2 MHz range |
| vdd, vss | supply | 1.62 to 1.98 V |

The element values come from a synthesis of the fifth-order elliptic prototype with 0.2 dB of ripple and its stopband from 1.5 times the edge (scripts/synth.tcl, after S. J. Orfanidis, "Lecture Notes on Elliptic Filter Design", the sections on the degree equation and on zeros and poles). The transconductor follows M.-H. Choi and Y.-S. Kim, "A Gm-C Filter using CMFF CMOS Inverter-type OTA" (J. of KIEEME, 2010), section 2.
