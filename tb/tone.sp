tone: a 1 MHz tone and one at twice the edge, both ranges
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/tune.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice

.param ftone=8e6
vsup vdd 0 {vdd}
vtone1 tone1 0 dc 0 sin(0 0.05 1e6)
vtone2 vsig tone1 dc 0 sin(0 0.05 {ftone})

.control
set wr_singlescale
set wr_vecnames
tran 2n 7u 0 2n
let vd = v(outp)-v(outn)
let vin = v(vsig)
wrdata tone_hi.txt vd vin
alterparam rlo=1
alterparam ftone=4e6
reset
tran 2n 7u 0 2n
let vd = v(outp)-v(outn)
let vin = v(vsig)
wrdata tone_lo.txt vd vin
.endc
.end
