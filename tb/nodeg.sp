nodeg: net differential conductance of X2, V3 and X4 over gm (R6)
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo vdd 0 baregm

vsup vdd 0 {vdd}
vsig vsig 0 0

* sums the device conductances at each node's p side at the tuned operating point;
* a cmquad's diode adds its gm and its cross pair takes the same away
.control
op
* the tuned gm: one main inverter of a slave, four unit pairs
let gref = 0
let gref = gref + @m.xdut.xladder.xota3a.xmn2a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gref = gref + @m.xdut.xladder.xota3a.xmn2b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gref = gref + @m.xdut.xladder.xota3a.xmn2c.msky130_fd_pr__nfet_01v8_lvt[gm]
let gref = gref + @m.xdut.xladder.xota3a.xmn2d.msky130_fd_pr__nfet_01v8_lvt[gm]
let gref = gref + @m.xdut.xladder.xota3a.xmp2a.msky130_fd_pr__pfet_01v8_lvt[gm]
let gref = gref + @m.xdut.xladder.xota3a.xmp2b.msky130_fd_pr__pfet_01v8_lvt[gm]
let gref = gref + @m.xdut.xladder.xota3a.xmp2c.msky130_fd_pr__pfet_01v8_lvt[gm]
let gref = gref + @m.xdut.xladder.xota3a.xmp2d.msky130_fd_pr__pfet_01v8_lvt[gm]
* x2, p side: xota3a drives it from outp, xota3b from outn
let g = 0
let g = g + @m.xdut.xladder.xota3a.xmn2a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmn2b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmn2c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmn2d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmn6a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmn6b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmn6c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmn6d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmp2a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmp2b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmp2c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmp2d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmp6a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmp6b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmp6c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3a.xmp6d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmn1a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmn1b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmn1c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmn1d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmn7a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmn7b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmn7c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmn7d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmp1a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmp1b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmp1c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmp1d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmp7a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmp7b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmp7c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota3b.xmp7d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xcm2.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xladder.xcm2.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm2.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm2.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g - @m.xdut.xladder.xcm2.xmn4.msky130_fd_pr__nfet_01v8_lvt[gm] - @m.xdut.xladder.xcm2.xmp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm2.xmn4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm2.xmp4.msky130_fd_pr__pfet_01v8_lvt[gds]
let loss_x2 = g/gref
echo "node_loss_x2 = $&loss_x2"

* v3, p side: xota4b drives it from outp, xota6a from outn
let g = 0
let g = g + @m.xdut.xladder.xota4b.xmn2a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmn2b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmn2c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmn2d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmn6a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmn6b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmn6c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmn6d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmp2a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmp2b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmp2c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmp2d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmp6a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmp6b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmp6c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota4b.xmp6d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmn1a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmn1b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmn1c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmn1d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmn7a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmn7b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmn7c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmn7d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmp1a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmp1b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmp1c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmp1d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmp7a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmp7b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmp7c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota6a.xmp7d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xcm3.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xladder.xcm3.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm3.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm3.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g - @m.xdut.xladder.xcm3.xmn4.msky130_fd_pr__nfet_01v8_lvt[gm] - @m.xdut.xladder.xcm3.xmp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm3.xmn4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm3.xmp4.msky130_fd_pr__pfet_01v8_lvt[gds]
let loss_v3 = g/gref
echo "node_loss_v3 = $&loss_v3"

* x4, p side: xota5a drives it from outp, xota5b from outn
let g = 0
let g = g + @m.xdut.xladder.xota5a.xmn2a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmn2b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmn2c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmn2d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmn6a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmn6b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmn6c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmn6d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmp2a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmp2b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmp2c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmp2d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmp6a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmp6b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmp6c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5a.xmp6d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmn1a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmn1b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmn1c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmn1d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmn7a.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmn7b.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmn7c.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmn7d.msky130_fd_pr__nfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmp1a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmp1b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmp1c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmp1d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmp7a.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmp7b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmp7c.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xota5b.xmp7d.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g + @m.xdut.xladder.xcm4.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xladder.xcm4.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm4.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm4.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g - @m.xdut.xladder.xcm4.xmn4.msky130_fd_pr__nfet_01v8_lvt[gm] - @m.xdut.xladder.xcm4.xmp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm4.xmn4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm4.xmp4.msky130_fd_pr__pfet_01v8_lvt[gds]
let loss_x4 = g/gref
echo "node_loss_x4 = $&loss_x4"

let worst = loss_x2
if loss_v3 < worst
  let worst = loss_v3
end
if loss_x4 < worst
  let worst = loss_x4
end
echo "node_loss_min = $&worst"
.endc
.end
