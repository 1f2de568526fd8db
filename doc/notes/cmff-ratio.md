# gmcell: common-mode current of the quarter-size CMFF

The first gmcell had half-size sense inverters, a quarter-size diode and quarter-size injection inverters, which meets (2 g_sense / g_diode) x g_inject = g_main. In tb/gmcell.sp its common-mode output current for a 100 mV input step was 11.8% of gm x 100 mV at tt, 5.9% at ss_cold and 31% at ff_hot, against 2%.

The cause is the gain of -4 from the input common mode to the CMFF node. A 100 mV step swings that node by 400 mV, so the sense and diode drains move far from the outputs' trip point and their output conductance no longer cancels. At ff_hot the rail is only 0.98 V, and the diode leaves saturation on one side. The error grows with the CMFF gain, (2 n_s + n_d) 2 n_s n_i / (n_d^2 n_m) times gds/gm to first order, for n units of sense, diode, injection and main.

Three ratios were simulated, each with the same unit devices:

| sense : diode : injection (main 4) | trim | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 2 : 1 : 1 | none | 11.8% | 5.9% | 31.3% |
| 2 : 2 : 2 | injection 4% wide | 0.6% | 1.4% | 9.0% |
| 1 : 2 : 4 | injection 3% wide | 0.9% | 1.4% | 2.6% |

The cell now uses quarter-size sense inverters, a half-size diode and full-size injection inverters, so the CMFF node follows the input common mode at a gain of -1. The injection units are 3% wide to return the current that the sense and diode drains lose. The cost is the injection inverters' output conductance, which doubles each node's loss (about 1/31 of gm at L = 2 um). The phase lag of the 2 um devices cancels most of it in the 4 MHz range, and cmquadx takes a third of it in both ranges (lo-range-loss.md).

At L = 2 um the ff_hot figure stayed above 2%, since what remains is second order in the step and no trim removes it. With L_main at 2.25 um (lo-range-loss.md) the cell's gm/gds is higher, and the same ratio with the injection 3% wide gives 1.32% at tt, 1.74% at ss_cold and 1.27% at ff_hot.
