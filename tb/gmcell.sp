gmcell: transconductance at the trip point, phase lag and common-mode rejection (R1)
* the rail that gives 100 uS is found by a sweep; inputs and outputs sit at the
* trip point of a self-biased cmquad, which is where the ladder's nodes settle

.param vddi_set=1.15 vcm_set=0.56 vstep=0
vddi vddi 0 {vddi_set}
vcm cm 0 {vcm_set}
vstep cmi cm {vstep}
vip inp cmi dc 0 ac 0.5
vin inn cmi dc 0 ac -0.5
vop outp cm 0
von outn cm 0
xdut inp inn outp outn vddi 0 gmcell
xref trip trip vddi 0 cmquad

.control
set wr_singlescale
let rails = vector(91)*0.01 + 0.7
let gms = vector(91)*0
let trips = vector(91)*0
let k = 0
let saved = vector(4)
while k < 91
  alter vddi dc = rails[k]
  alter vstep dc = 0
  op
  let tp = v(trip)
  let trips[k] = tp
  alter vcm dc = tp
  ac lin 1 1e4 1e4
  let gval = mean(real(i(vop)-i(von)))
  let gms[k] = gval
  let k = k + 1
end
* interpolate the rail for 100 uS
let k = 0
let vset = -1
while k < 90
  if gms[k] < 100e-6
    if gms[k+1] >= 100e-6
      let vset = rails[k] + (100e-6-gms[k])/(gms[k+1]-gms[k])*0.01
    end
  end
  let k = k + 1
end
if vset < 0
  echo "error: 100 uS not reached between 0.7 and 1.6 V"
  quit 1
end
let saved[2] = vset
alter vddi dc = vset
op
let tp = v(trip)
let saved[0] = tp
alter vcm dc = tp

* common mode: inputs stepped 100 mV either way, outputs held
dc vstep -0.1 0.1 0.1
let icm = (i(vop)+i(von))/2
let dm = abs(icm[0]-icm[1])
let dp = abs(icm[2]-icm[1])
let dworst = dp
if dm > dp
  let dworst = dm
end
let saved[1] = dworst
alter vstep dc = 0

ac dec 20 1e4 1e8
let g = i(vop)-i(von)
let gmag = abs(g)
let gph = 180/pi*cph(g)
let gm0 = gmag[0]
let ph2 = 999
let ph4 = 999
meas ac ph2 find gph at=2e6
meas ac ph4 find gph at=4e6
if ph2 > 900 | ph4 > 900
  echo "error: no phase at 2 or 4 MHz"
  quit 1
end
let cmpct = 100*saved[1]/(gm0*0.1)
let gmu = gm0*1e6
let tpv = saved[0]
echo "gm_us = $&gmu"
let vs = saved[2]
echo "vddi_v = $&vs"
echo "trip_v = $&tpv"
echo "phase_2mhz_deg = $&ph2"
echo "phase_4mhz_deg = $&ph4"
echo "cm_current_pct = $&cmpct"
.endc
.end
