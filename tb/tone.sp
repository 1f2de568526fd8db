tone: an in-band tone and one at twice the edge, every range
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

.param ftone=8e6 fband=1e6
vsup vdd 0 {vdd}
vtone1 tone1 0 dc 0 ac 1 sin(0 0.05 {fband})
vtone2 vsig tone1 dc 0 sin(0 0.05 {ftone})

* the second tone sits at twice the edge that an ac run of the same corner finds,
* rounded to 250 kHz so that both tones repeat every 4 us; the 1 MHz range takes
* a 250 kHz in-band tone and four times the step and the settling time
.options klu

.control
set wr_singlescale
set wr_vecnames
let saved = vector(3)
let k = 0
while k < 3
  if k = 1
    alterparam rlo=1
    reset
  end
  if k = 2
    alterparam rlo=0
    alterparam rvlo=1
    reset
  end
  op
  ac dec 100 1e4 1e8
  let g = db(v(outp)-v(outn))
  let g3 = g[0] - 3.0103
  let f3 = -1
  meas ac f3 when g=g3 fall=1
  if f3 < 0
    echo "error: no -3 dB point"
    quit 1
  end
  let saved[k] = 250e3*floor(2*0.935*f3/250e3 + 0.5)
  let k = k + 1
end

let f2 = saved[0]
set f2hi = $&f2
let f2 = saved[1]
set f2lo = $&f2
let f2 = saved[2]
set f2vlo = $&f2
alterparam rvlo=0
alterparam ftone = $f2hi
reset
tran 2n 7u 0 2n
let vd = v(outp)-v(outn)
let vin = v(vsig)
wrdata tone_hi.txt vd vin
echo $f2hi > tone_f2_hi.txt

alterparam rlo=1
alterparam ftone = $f2lo
reset
tran 2n 7u 0 2n
let vd = v(outp)-v(outn)
let vin = v(vsig)
wrdata tone_lo.txt vd vin
echo $f2lo > tone_f2_lo.txt

alterparam rlo=0
alterparam rvlo=1
alterparam fband=250e3
alterparam ftone = $f2vlo
reset
tran 8n 16u 0 8n
let vd = v(outp)-v(outn)
let vin = v(vsig)
wrdata tone_vlo.txt vd vin
echo $f2vlo > tone_f2_vlo.txt
.endc
.end
