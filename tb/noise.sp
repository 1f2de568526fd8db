noise: output noise from .noise in the 4 MHz and 1 MHz ranges, and a check that the poly resistors make noise
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

vsup vdd 0 {vdd}
vsig vsig 0 dc 0 ac 1

* a lone res_high_po of 10 kOhm, for the resistor-noise check
vchk chk 0 dc 0 ac 1
xrchk chk rnode 0 sky130_fd_pr__res_high_po w=1 l=30.8
cchk rnode 0 1p

.options noopiter

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsig dec 20 1e3 1e8
setplot noise1
wrdata noise.txt onoise_spectrum
noise v(rnode) vchk dec 1 1e3 1e4
setplot noise3
let dens = onoise_spectrum[0]*1e9
echo "poly_noise_nv = $&dens"

* the 1 MHz range, with its lag resistors in
alterparam rvlo=1
reset
noise v(outp,outn) vsig dec 20 1e3 1e7
setplot noise5
wrdata noise_vlo.txt onoise_spectrum
.endc
.end
