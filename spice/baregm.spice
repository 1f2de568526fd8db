* baregm: the drawn core (master, error amplifier, pass device, OTA2 and OTA7),
* its bias mirrors and vcm buffer, the range driver, the rest of the ladder and
* the control logic

* the filter with its tuning loop closed: eaout and pgate are one net
.subckt baregm inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd vss
xmirrors iref vdd vss rtop rbot mop mon taila tailb pgate su mirrors
xvcm vcm vddi vss vcmgen
xcore vdd vss vddi vcm rtop rbot mop mon taila tailb pgate pgate su v1p v1n outp outn baregm_core
xrange range_lo range_vlo conn connb park parkb connv connvb parkv parkvb vdd vss rangedrv
xladder inp inn outp outn v1p v1n vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss ladder
xctrl clk rst_n range_lo range_vlo ready vdd vss baregm_ctrl
.ends

* the same filter with the loop opened between the error amplifier's output
* (eaout) and the pass gate (pgate), for the loop bench only
.subckt baregm_open inp inn outp outn vcm iref range_lo range_vlo vdd vss eaout pgate
xmirrors iref vdd vss rtop rbot mop mon taila tailb eaout su mirrors
xvcm vcm vddi vss vcmgen
xcore vdd vss vddi vcm rtop rbot mop mon taila tailb eaout pgate su v1p v1n outp outn baregm_core
xrange range_lo range_vlo conn connb park parkb connv connvb parkv parkvb vdd vss rangedrv
xladder inp inn outp outn v1p v1n vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss ladder
.ends
