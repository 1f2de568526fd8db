# ladder: loss cancellation of the 2 MHz range

In the 2 MHz range the ripple was highest at ff_hot: 0.915 dB nominal and 0.894 to 1.051 dB over eight mismatch samples (tb/ac.sp, schematic), against 1.0 dB. Each node's net conductance is G/gm 0.035 there against 0.025 at tt and 0.022 at ss_cold (tb/nodeg.sp), and the transcapacitance lag of the main devices, which cancels most of that loss in the 4 MHz range, is half as large at 2 MHz.

The fix is a cancel cell on X2, V3 and X4 (cells/cancel.sch): a cross-coupled inverter pair, its sources switched to VDDI and VSS by the bank gates conn and connb, so that it works in the 2 MHz range only. Its devices are lvt at L = 20 um, 0.42 um (n) and 1.68 um (p) wide, 4.2% of a unit's W/L at the units' 1:4 ratio. On the same rail and trip point as the cells it tracks their gm: it takes 0.0101 gm away at tt, 0.0105 at ff_hot and 0.0096 at ss_cold. The quad's cross-pair mismatch still sets the spread of the net conductance, so the smallest of eight samples stays at 0.0073 gm (ss_cold).

## Failures on the way
- L = 24 um has no bin in the kit's combined models, whose lvt devices end at L = 20.2 um ("could not find a valid modelname"). The cell uses 20 um, the longest bin, and the widths were scaled to keep the conductance.
- The cell's channels load its node, 80 fF a side with its sources open and 151 fF more when switched in (tb/nodecap.sp). Without them in scripts/caps.tcl the edge fell 1.3% at tt in both ranges. `make caps` now counts the open cell in each node's fixed capacitance and takes the switched-in excess from that node's bank units.
- With less loss the 2 MHz edge rose about 1%, and the ratio of the edges fell to 1.983 at tt and 1.960 at ss_cold, on the limit of range_ratio. The banks' trim for the 2 MHz range's loss went from 3.4% to 1.7%: the ratio is 2.000 at tt, 1.977 at ss_cold and 2.023 at ff_hot.
- In an ngspice control loop a device name that is not found reads 0 with only a warning, so a misspelt sum of conductances reads a plausible loss. tb/nodeg.sp counts every gm or gds that is not positive and withholds all its figures if any is, so the rows fail.
