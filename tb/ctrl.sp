control logic, d_cosim view: ready after reset and after a 10 ns pulse of range_lo, then of range_vlo
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_icarus.spice
.param period = {1 / 16.368meg}
.csparam half = {vdd / 2}
.csparam period_s = {period}
vsup vdd 0 {vdd}

* pins driven through 1 kohm with 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n {period / 2 - 2n} {period})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_src rst_n 1k
vrange range_src 0 pwl(0 0 70u 0 70.002u {vdd} 70.010u {vdd} 70.012u 0)
rrange range_src range_lo 1k
vrangev rangev_src 0 pwl(0 0 136u 0 136.002u {vdd} 136.010u {vdd} 136.012u 0)
rrangev rangev_src range_vlo 1k
xctrl clk rst_n range_lo range_vlo ready vdd 0 baregm_ctrl

.control
save clk rst_n range_lo range_vlo ready
tran 1n 202u
meas tran t_rst when v(rst_n) = $&half rise = 1
meas tran t_ready when v(ready) = $&half rise = 1
meas tran t_range when v(range_lo) = $&half rise = 1
meas tran t_drop when v(ready) = $&half fall = 1
meas tran t_ready2 when v(ready) = $&half rise = 2
meas tran t_vlo when v(range_vlo) = $&half rise = 1
meas tran t_drop_vlo when v(ready) = $&half fall = 2
meas tran t_ready3 when v(ready) = $&half rise = 3
let ready_cycles_reset = (t_ready - t_rst) / period_s
let ready_cycles_range = (t_ready2 - t_range) / period_s
let ready_drop_ns = (t_drop - t_range) * 1e9
let ready_cycles_range_vlo = (t_ready3 - t_vlo) / period_s
let ready_drop_vlo_ns = (t_drop_vlo - t_vlo) * 1e9
print ready_cycles_reset ready_cycles_range ready_drop_ns ready_cycles_range_vlo ready_drop_vlo_ns
.endc
.end
