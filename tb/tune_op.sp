tune_op: tuned operating point of the loop
* gm is a slave gmcell's small-signal gm at vcm on the tuned rail, against
* R_ref read in place, per master unit; chord_error_pct takes the slave's gm over the master's
* +-50 mV instead. a_pre is the gain from vddi to the amplifier's differential
* input, gm_err_pct_per_mv the gm error for 1 mV of amplifier offset, and
* i_loop_ua the supply current less the ladder stand-in and the slaves, with
* iref, OTA2 and OTA7 included.

vsup vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
* the tuning loop: the core (with OTA2 and OTA7, here on vcm), its mirrors and
* the vcm buffer
xmirrors iref vdd 0 rtop rbot mop mon taila tailb eaout su mirrors
xvcm vcm vddi 0 vcmgen
xcore vdd 0 vddi vcm rtop rbot mop mon taila tailb eaout pgate su vcm vcm vcm vcm baregm_core
vbreak pgate eaout dc 0 ac 1

* the stand-in and the slaves draw through vload
vload vddi vddil 0

* stand-in for the rest of the ladder on vddi: eight gmcells, the input cell and
* five cmquads with every port on vcm, and the 1 pF a side of output load
xcell1 vcm vcm vcm vcm vddil 0 gmcell
xcell2 vcm vcm vcm vcm vddil 0 gmcell
xcell3 vcm vcm vcm vcm vddil 0 gmcell
xcell4 vcm vcm vcm vcm vddil 0 gmcell
xcell5 vcm vcm vcm vcm vddil 0 gmcell
xcell6 vcm vcm vcm vcm vddil 0 gmcell
xcell7 vcm vcm vcm vcm vddil 0 gmcell
xcell8 vcm vcm vcm vcm vddil 0 gmcell
xinput vcm vcm vcm vcm vddil 0 gmcell
xquad1 vcm vcm vddil 0 cmquad
xquad2 vcm vcm vddil 0 cmquad
xquad3 vcm vcm vddil 0 cmquad
xquad4 vcm vcm vddil 0 cmquad
xquad5 vcm vcm vddil 0 cmquad
xloadp vcm 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xloadn vcm 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* slave at vcm, ac drive for gm
vslp slp vcm dc 0 ac 0
vsln vcm sln dc 0 ac 0
xslave slp sln slop slon vddil 0 gmcell
vslop slop vcm 0
vslon slon vcm 0

* slave at the master's +-50 mV, for dgm/dvddi over gm
vchp chp vcm dc 0.05
vchn vcm chn dc 0.05
xchord chp chn chop chon vddil 0 gmcell
vchop chop vcm 0
vchon chon vcm 0

.options klu noopiter
.control
op
let vddi_v = v(vddi)
let pgate_v = v(pgate)
let dropout_v = v(vdd) - v(vddi)
let ea_input_mv = 1e3*(v(mop) - v(mon))
* R_ref's halves from their voltages and the mirror currents that feed them
* (the master's gates draw none); R_ref is 12 units of 5 kOhm a half in
* parallel, and one master unit's gm is forced to 1/(12 R_ref), so rref_kohm
* is 12 times R_ref as read
let i_top = 0
let i_bot = 0
let missing = 0
foreach u a b c d e f g h i j k l m n o p q r s t u v w x
  set dp = "m.xmirrors.xmp2{$u}.msky130_fd_pr__pfet_01v8"
  set dn = "m.xmirrors.xmn2{$u}.msky130_fd_pr__nfet_01v8"
  let ip = 0
  let in = 0
  let ip = @{$dp}[id]
  let in = @{$dn}[id]
  if ip = 0 | in = 0
    let missing = missing + 1
  end
  let i_top = i_top + abs(ip)
  let i_bot = i_bot + abs(in)
end
* a unit that could not be read leaves R_ref unknown
if missing > 0
  let i_top = 0
  let i_bot = 0
end
let rtop = abs((v(rtop) - v(vcm))/i_top)
let rbot = abs((v(vcm) - v(rbot))/i_bot)
let rref_kohm = 12*(rtop + rbot)/1e3
let ichord = i(vchop) - i(vchon)
let chord_error_pct = 100*(ichord/0.1*1e3*rref_kohm - 1)
let i_vdd_ua = -1e6*i(vsup)
let i_loop_ua = i_vdd_ua - 1e6*i(vload)

* the rail's response to the injection at the pass gate
ac lin 1 100 100
let a_pre = abs(v(mop) - v(mon))/abs(v(vddi))
let gm_slope = abs(i(vchop) - i(vchon))/abs(v(vddi))/abs(op1.ichord)
let gm_err_pct_per_mv = 0.1*gm_slope/a_pre

alter vbreak acmag=0
alter vslp acmag=0.5
alter vsln acmag=0.5
ac lin 1 1k 1k
let gm_us = 1e6*real(i(vslop) - i(vslon))
let gm_error_pct = 100*(1e-6*gm_us*1e3*op1.rref_kohm - 1)

foreach name vddi_v pgate_v dropout_v rref_kohm chord_error_pct ea_input_mv i_vdd_ua i_loop_ua
  let $name = op1.$name
end
let a_pre = ac1.a_pre
let gm_err_pct_per_mv = ac1.gm_err_pct_per_mv
print vddi_v pgate_v dropout_v rref_kohm gm_us gm_error_pct chord_error_pct a_pre gm_err_pct_per_mv ea_input_mv i_vdd_ua i_loop_ua
.endc
.end
