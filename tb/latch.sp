latch: recovery from a common mode latched towards the rails, then passband gain, 4 MHz and 1 MHz ranges
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

vsup vdd 0 {vdd}
vsig vsig 0 dc 0 ac 1 sin(0 0.01 500k)

* both sides of V1, V3 and V5 near the rail, X2 and X4 near ground
.ic v(xdut.v1p)=1.05 v(xdut.v1n)=1.05 v(xdut.xladder.v3p)=1.05 v(xdut.xladder.v3n)=1.05
+ v(outp)=1.05 v(outn)=1.05
+ v(xdut.xladder.x2p)=0.1 v(xdut.xladder.x2n)=0.1 v(xdut.xladder.x4p)=0.1 v(xdut.xladder.x4n)=0.1

.options klu

.control
* worst common mode, worst gain change and the ac gain, across the plots
let kept = vector(3)
let kept[0] = 0
let kept[1] = 0
foreach range 0 2
  if $range = 2
    alterparam rvlo=1
    reset
  end
  op
  ac lin 1 500k 500k
  let g = db(v(outp)-v(outn))
  let kept[2] = mean(g)

  tran 5n 20u 0 5n
  let vd = v(outp)-v(outn)
  let rangeworst = 0
  let cm = (v(xdut.v1p)+v(xdut.v1n))/2 - v(vcm)
  let dev = abs(cm[length(cm)-1])
  if dev > rangeworst
    let rangeworst = dev
  end
  let cm = (v(xdut.xladder.x2p)+v(xdut.xladder.x2n))/2 - v(vcm)
  let dev = abs(cm[length(cm)-1])
  if dev > rangeworst
    let rangeworst = dev
  end
  let cm = (v(xdut.xladder.v3p)+v(xdut.xladder.v3n))/2 - v(vcm)
  let dev = abs(cm[length(cm)-1])
  if dev > rangeworst
    let rangeworst = dev
  end
  let cm = (v(xdut.xladder.x4p)+v(xdut.xladder.x4n))/2 - v(vcm)
  let dev = abs(cm[length(cm)-1])
  if dev > rangeworst
    let rangeworst = dev
  end
  let cm = (v(outp)+v(outn))/2 - v(vcm)
  let dev = abs(cm[length(cm)-1])
  if dev > rangeworst
    let rangeworst = dev
  end
* the 500 kHz component over the last two periods, against the 10 mV input;
* small, so that compression at the low rail of ff_hot does not count
  let qs = vd*sin(2*pi*500e3*time)
  let qc = vd*cos(2*pi*500e3*time)
  let ins = -1
  let inc = -1
  meas tran ins integ qs from=16u to=20u
  meas tran inc integ qc from=16u to=20u
  if ins = -1 | inc = -1
    echo "error: no output after the latch"
    quit 1
  end
  let amp = 2/4u*sqrt(ins^2+inc^2)
  let change = abs(db(amp/0.01) - kept[2])
  let cm_mv = 1e3*rangeworst
  if $range = 0
    echo "latch_cm_hi_mv = $&cm_mv"
    echo "latch_gain_change_hi_db = $&change"
  else
    echo "latch_cm_vlo_mv = $&cm_mv"
    echo "latch_gain_change_vlo_db = $&change"
  end
  if rangeworst > kept[0]
    let kept[0] = rangeworst
  end
  if change > kept[1]
    let kept[1] = change
  end
end
let cm_mv = 1e3*kept[0]
let gain_change = kept[1]
echo "latch_cm_mv = $&cm_mv"
echo "latch_gain_change_db = $&gain_change"
.endc
.end
