# baregm-ladder

baregm-ladder is a fifth-order elliptic Gm-C low-pass channel filter for the low-IF path of a GNSS receiver in SKY130. It simulates a doubly terminated LC ladder with Nauta inverter transconductors whose input common mode is cancelled by common-mode feedforward (CMFF). The passband edge is 4.00 MHz, 2.00 MHz while `range_lo` is high, or 1.00 MHz while `range_vlo` is high. A master transconductor, forced to gm = 1/R against a res_high_po resistor, sets the rail VDDI of every inverter, so the edge follows 1/(R C) from 1.62 to 1.98 V and -40 to 85 C.

The [datasheet](doc/datasheet.md) is the reference for an integrator: pins, operating conditions, every row with its figure and run, start-up and the curves.

```
 mixer model        baregm (every inverter on VDDI)                                 ADC stand-in
 10k/side  inp,inn +------+  +------+  +------+  +-------+  +------+  +-------+  +------+ outp,outn
 ---/\/\----------+|cmterm|->| OTA1 |->|  V1  |<>|  X2   |<>|  V3  |<>|  X4   |<>|  V5  |-- 1 pF/side
                   +------+  | gmin |  | OTA2 |  |OTA3ab |  |      |  |OTA5ab |  | OTA7 |
                             +------+  +------+  |OTA4ab |  +------+  |OTA6ab |  +------+
          a cmquad on every node; a base MIM pair on every node, a bank A for the 2 and 1 MHz
          ranges and a bank B for the 1 MHz range; a cancel cell on X2, V3 and X4 with bank A;
          a lag cell at each gyrator input, switched in for the 1 MHz range
 range_lo, range_vlo --> rangedrv (static, two break-before-make pairs, on VDD) --> banks, lag cells
 iref --> mirrors --> R_ref --> master (12 gmcells + 12 cmquads) + R_L --> erramp (two-stage Miller)
          --> passdev (NMOS driver, PMOS diode on vdd, 960/1 pass mirror, 51 pF, start-up) --> VDDI
          vcmgen --> vcm
 clk, rst_n, range_lo, range_vlo --> baregm_ctrl (synchronisers, edge catchers, 1024-cycle timer) --> ready
```

## Results

Every figure below comes from the CI run of commit 87f6199 (`.ci/run` in a fresh clone, 32.5 minutes on 8 cores: `signoff run signoff/baregm.toml` and `signoff run signoff/core.toml`), unless the row names another run. baregm.toml simulates the drawn core (baregm_core: master, R_ref, R_L, error amplifier, pass device, OTA2 and OTA7) as its extracted netlist (Magic, capacitance only) and the rest of the filter on its schematic, with the tuning loop closed; signoff calls such a mixed run "on the schematic". The worst of tt, ss_cold (ss, 1.62 V, -40 C, passives low) and ff_hot (ff, 1.98 V, 85 C, passives high) is given; mismatch rows take eight fixed-seed samples at each corner named. Both configurations end SIGNOFF PASS, and the five planted faults (a CMFF injection slip, a cmquadx slip that the model's ripple row catches, bank B of X4 on the wrong driver pair, an R_ref short in the layout and a counter one bit short in the logic) are caught. The full table, with every row, is in the [datasheet](doc/datasheet.md). A later clean CI run, of commit 60522f0, with the crossings rerun and the decks' operating points sped up, ended SIGNOFF PASS in both configurations and the rows read back from its report (edge_hi, edge_vlo_mismatch, cm_step_mismatch, node_loss_positive_mismatch, loop_phase_margin, startup, psrr_mismatch and the four stretch rows) give the figures below. CI took longer than its 30-minute aim, 32.5 minutes at 87f6199 and 52.5 minutes at 60522f0 on a slower host; signoff/pending lists it.

| Figure | Result | Limit | Worst at | Bench | Source and run |
|---|---|---|---|---|---|
| Passband edge, 4, 2 and 1 MHz ranges | 3.974, 1.987, 0.994 MHz | 5% | tt | ac | extracted core, CI |
| Passband edge, mismatch, 1 MHz range | 0.971 to 1.002 MHz | 0.95 to 1.05 MHz | tt, 8 samples | ac | extracted core, CI |
| Passband edge spread, one sigma | 0.85% (4 MHz), 0.86% (2 MHz), 0.88% (1 MHz) | goal 1% | tt, 30 samples | ac | extracted core, `make spread` at 78b640b (doc/crossings.md) |
| Edge drift over supply and temperature, every range | 5.3% | 10% | ff_hot, -40 C, 1.62 V | drift | extracted core, CI |
| Edge ratios 4/2 MHz and 2/1 MHz | 1.991 to 2.007, 1.995 to 2.002 | 1.96 to 2.04 | every corner and end of supply and temperature | ac, drift | extracted core, CI |
| Passband ripple, 4, 2 and 1 MHz ranges | 0.63 dB (ss_cold), 0.63 dB (ff_hot), 0.49 dB (ff_hot) | 1.0 dB | | ac | extracted core, CI |
| Passband ripple, 8 samples at every corner | 0.65, 0.75, 0.62 dB | 1.0 dB | ss_cold, ff_hot, ff_hot | ac | extracted core, CI |
| Stopband, 1.6 to 10 times the edge | 44.5 dB | 40 dB | ff_hot, 4 MHz range | ac | extracted core, CI |
| Gain change for a 100 mV common-mode step, every range | 0.11 dB (0.11 dB in 8 samples) | 0.3 dB | ff_hot | cm | extracted core, CI |
| HD3, 200 mVpp at 1 MHz | -57.0 dBc | -40 dBc | ff_hot | hd3 | extracted core, CI |
| Supply current | 0.90 mA | 1.8 mA | tt | startup | extracted core, CI |
| Rejection of a tone at twice the edge, every range | 48.1 dB | 40 dB | ff_hot | tone | extracted core, CI |
| Supply rejection of the differential output, 10 kHz to 10 MHz | 81.5 dB (44.5 dB in 8 samples) | 40 dB | ss_cold | psrr | extracted core, CI |
| Supply rejection of VDDI itself (stretch) | 15.9 dB | aim 20 dB | ss_cold | psrr | extracted core, CI |
| Tuning loop phase and gain margin | 83.4 deg, 32.0 dB | 45 deg, 10 dB | ss_cold, ff_hot | loop | extracted core, CI (baregm.toml and core.toml) |
| Loop bench's operating VDDI against the VDDI settled after a supply ramp | 0.0012 mV | 1 mV | ff_hot | loop | extracted core, CI |
| Start-up after a 10 us supply ramp | 17.4 us | 50 us | ff_hot | startup | extracted core, CI |
| ready after VDDI has settled, clk at 16.368 MHz | 56.3 us later | after it | | startup | extracted core, logic in d_cosim (Icarus), CI |
| Passband change between rst_n low and high, clk held low, every range | 2.8e-6 dB | 0.01 dB | | ac_reset | extracted core, logic in d_cosim (Verilator), CI |
| VDDI under a 1 MHz, 400 mVpp input burst | 1.9 mV step, settled in 2.6 us | 10 mV, 5 us | tt, ff_hot | burst | extracted core, CI |
| Smallest node conductance over gm, every range | 0.0051 in 8 samples | above 0 | ss_cold | nodeg | extracted core, CI |
| Switch Q of a bank unit at the 1 MHz range's first notch | 951 | 200 | ss_cold | capsw | schematic, CI |
| Output noise, 10 kHz to 4 MHz (stretch) | 159 uVrms | 150 uVrms | ff_hot | noise | extracted core, CI, from .noise |
| Core: DRC, LVS, extraction | clean, match, 3.48e5 um2 | | | | layout, CI (core.toml) |
| Model edge against the transistors, every range | 0.20% | 3% | ss_cold | model | model from the schematic blocks at each corner, against the extracted core, CI |
| Model ripple, 1 MHz range | 0.53 dB | 1.0 dB | ss_cold | model | model, CI |
| Control logic: routing violations, setup and hold slack with 5% derates | 0; 7.22 ns setup (slow), 0.16 ns hold (fast) | 0; 0 ns | | flow | stock OpenROAD flow, final layout, CI |
| ready after a range_vlo pulse, drop after its edge | 1029 cycles, 1.1 ns | 1024 to 1033, 5 ns | ss_cold | ctrl | d_cosim view at its pins in ngspice, CI |
| Crossings (six, every range, 8 samples on ac, cm, nodeg and psrr at each, 30 on cm at the worst) | every binding row met; thinnest margin the node conductance, 0.0011 gm in 8 samples at ff_m40 | | | ac, cm, hd3, startup, loop, latch, nodeg, burst, range, psrr, tune_op | extracted core, `make crossings` at 78b640b (doc/crossings.md) |

The rows of the design review (R1 to R13, M1 to M6 and the earlier cases) are rows of the same configurations, listed in doc/design_review.rst. Every figure that is not met yet, and every part not built yet, stands in signoff/pending, which CI prints.

![The drawn core: OTA2, the twelve-unit master and OTA7 in one row, then R_ref, R_L, the error amplifier and the pass device under its decoupling (picture generated by layout/png.py)](doc/img/core_layout.png)

## Use

The project needs ngspice (with d_cosim and Icarus's libvvp), xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog, vvp), Verilator with a C++ compiler (for the logic's d_cosim library, built through ngspice's vlnggen), python3 (the plot script's input checks), OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh 8.6 with tcltest and tcllib, GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off tool, which runs every bench at every corner and judges each figure against the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

Build every netlist and the core's layout, and run the sign-off of each configuration in signoff/ (baregm.toml, the filter on its benches; core.toml, the drawn core's DRC, LVS and loop):

    make

Run the tests (the Tcl cases of the measurement scripts, then the sign-off):

    make test

While designing, one bench at one corner is `make sim BENCH=ac CORNER=tt`. `make caps` sizes the MIM capacitors and both banks from the prototype (`make prototype`) and the cells' capacitance at tt (scripts/caps.tcl and scripts/banks.tcl write spice/caps.spice), and `make cases` writes the measurement test inputs; their outputs are committed. `make layout` draws the core into build/layout (layout/core.tcl in Magic) and `make layout-png` redraws doc/img/core_layout.png from it. `make logic` runs the control logic's bench and reset test in Icarus, `make flow` takes it through the stock OpenROAD flow into build/flow (about 90 s) and times the final layout at the slow and fast corners, and `make cosim` (reached from `make netlists`) compiles the logic for ngspice's d_cosim, in Icarus for the start-up bench and with Verilator for the decks of several analyses (doc/notes/ctrl-cosim.md). Outside CI, `make spread` runs the ac bench with 30 mismatch samples at tt and at ss_cold and prints the edges' mean, one sigma and extremes (doc/notes/master-offset.md), and `make crossings JOBS=4` then `make crossings-report` run the shortest benches at the crossings and rewrite doc/crossings.md. `make model-hd3`, `make model-im` and `make model-blocker` run the behavioural model's long records at tt (doc/notes/model-records.md); the first writes build/model/hd3_amplitude.csv. `make datasheet` runs the ac bench at the three corners and over supply and temperature at tt, the startup bench at tt and the psrr bench at the three corners with eight samples each, draws the datasheet's plots into doc/img with matplotlib (installed from PyPI into build/venv), and rewrites the results table of doc/datasheet.md from the last `make run`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: gmcell, gmin, cmquad, cmquadx, cancel, cmterm, capsw, lag, rangedrv, mirrors, rref, rl, erramp, passdev, vcmgen |
| rtl/ | baregm_ctrl, the control logic, and its wrapper for d_cosim |
| flow/ | the OpenROAD flow's configuration, constraints and per-corner timing script for baregm_ctrl |
| spice/ | the control logic's d_cosim view (ctrl.spice, with its Icarus and Verilator models), the drawn core (baregm_core: master, R_ref, R_L, error amplifier, pass device, OTA2 and OTA7), the ladder and the top level (baregm), with the generated element values |
| layout/ | the Magic script that draws the core with the kit's generators, and the script of its picture |
| tb/ | one ngspice deck a bench, and the fixture that they share; tb/ctrl/ holds the control logic's SystemVerilog bench and reset test |
| model/ | the behavioural model of the ladder in SystemVerilog and its testbench (doc/model.md) |
| scripts/ | Tcl synthesis, measurements, the model bench, the logic and flow benches and the datasheet's table, with their tcltest cases in scripts/tests/, and the datasheet's plot script |
| tests/cases/, tests/faults/ | generated test inputs, and the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | Differential input from the mixer, 10 kOhm a side, common mode at vcm |
| outp, outn | out | Differential output into 1 pF a side |
| vcm | out | Trip point of the ladder's nodes, for the mixer's output common mode (high-impedance load only) |
| iref | in | 10 uA reference current flowing into the pin |
| range_lo | in | Static, high for the 2 MHz range |
| range_vlo | in | Static, high for the 1 MHz range, whatever range_lo is |
| clk | in | Logic clock, 16.368 MHz nominal |
| rst_n | in | Asynchronous reset of the logic, active low |
| ready | out | High once the rail has had 1024 clk cycles to tune after reset or after any range_lo or range_vlo edge |
| vdd, vss | supply | 1.62 to 1.98 V |

The element values come from a synthesis of the fifth-order elliptic prototype with 0.2 dB of ripple and its stopband from 1.5 times the edge (scripts/synth.tcl, after S. J. Orfanidis, "Lecture Notes on Elliptic Filter Design", the sections on the degree equation and on zeros and poles). The transconductor follows M.-H. Choi and Y.-S. Kim, "A Gm-C Filter using CMFF CMOS Inverter-type OTA" (J. of KIEEME, 2010), section 2.
