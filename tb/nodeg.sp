nodeg: net differential conductance of X2, V3 and X4 over gm (R6)
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/tune.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice

vsup vdd 0 {vdd}
vsig vsig 0 0

* sums the device conductances at each node's p side at the tuned operating point;
* a cmquad's diode adds its gm and its cross pair takes the same away
.control
op
* x2, p side: xota3a drives it from outp, xota3b from outn
let g = 0
foreach d mn2a mn2b mn2c mn2d mn6a mn6b mn6c mn6d
  let g = g + @m.xdut.xladder.xota3a.x$d.msky130_fd_pr__nfet_01v8_lvt[gds]
end
foreach d mp2a mp2b mp2c mp2d mp6a mp6b mp6c mp6d
  let g = g + @m.xdut.xladder.xota3a.x$d.msky130_fd_pr__pfet_01v8_lvt[gds]
end
foreach d mn1a mn1b mn1c mn1d mn7a mn7b mn7c mn7d
  let g = g + @m.xdut.xladder.xota3b.x$d.msky130_fd_pr__nfet_01v8_lvt[gds]
end
foreach d mp1a mp1b mp1c mp1d mp7a mp7b mp7c mp7d
  let g = g + @m.xdut.xladder.xota3b.x$d.msky130_fd_pr__pfet_01v8_lvt[gds]
end
let g = g + @m.xdut.xladder.xcm2.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xladder.xcm2.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm2.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm2.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g - @m.xdut.xladder.xcm2.xmn4.msky130_fd_pr__nfet_01v8_lvt[gm] - @m.xdut.xladder.xcm2.xmp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm2.xmn4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm2.xmp4.msky130_fd_pr__pfet_01v8_lvt[gds]
let loss_x2 = g/100e-6
echo "node_loss_x2 = $&loss_x2"

* v3, p side: xota4b drives it from outp, xota6a from outn
let g = 0
foreach d mn2a mn2b mn2c mn2d mn6a mn6b mn6c mn6d
  let g = g + @m.xdut.xladder.xota4b.x$d.msky130_fd_pr__nfet_01v8_lvt[gds]
end
foreach d mp2a mp2b mp2c mp2d mp6a mp6b mp6c mp6d
  let g = g + @m.xdut.xladder.xota4b.x$d.msky130_fd_pr__pfet_01v8_lvt[gds]
end
foreach d mn1a mn1b mn1c mn1d mn7a mn7b mn7c mn7d
  let g = g + @m.xdut.xladder.xota6a.x$d.msky130_fd_pr__nfet_01v8_lvt[gds]
end
foreach d mp1a mp1b mp1c mp1d mp7a mp7b mp7c mp7d
  let g = g + @m.xdut.xladder.xota6a.x$d.msky130_fd_pr__pfet_01v8_lvt[gds]
end
let g = g + @m.xdut.xladder.xcm3.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xladder.xcm3.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm3.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm3.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g - @m.xdut.xladder.xcm3.xmn4.msky130_fd_pr__nfet_01v8_lvt[gm] - @m.xdut.xladder.xcm3.xmp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm3.xmn4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm3.xmp4.msky130_fd_pr__pfet_01v8_lvt[gds]
let loss_v3 = g/100e-6
echo "node_loss_v3 = $&loss_v3"

* x4, p side: xota5a drives it from outp, xota5b from outn
let g = 0
foreach d mn2a mn2b mn2c mn2d mn6a mn6b mn6c mn6d
  let g = g + @m.xdut.xladder.xota5a.x$d.msky130_fd_pr__nfet_01v8_lvt[gds]
end
foreach d mp2a mp2b mp2c mp2d mp6a mp6b mp6c mp6d
  let g = g + @m.xdut.xladder.xota5a.x$d.msky130_fd_pr__pfet_01v8_lvt[gds]
end
foreach d mn1a mn1b mn1c mn1d mn7a mn7b mn7c mn7d
  let g = g + @m.xdut.xladder.xota5b.x$d.msky130_fd_pr__nfet_01v8_lvt[gds]
end
foreach d mp1a mp1b mp1c mp1d mp7a mp7b mp7c mp7d
  let g = g + @m.xdut.xladder.xota5b.x$d.msky130_fd_pr__pfet_01v8_lvt[gds]
end
let g = g + @m.xdut.xladder.xcm4.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xladder.xcm4.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm4.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm4.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let g = g - @m.xdut.xladder.xcm4.xmn4.msky130_fd_pr__nfet_01v8_lvt[gm] - @m.xdut.xladder.xcm4.xmp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let g = g + @m.xdut.xladder.xcm4.xmn4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xladder.xcm4.xmp4.msky130_fd_pr__pfet_01v8_lvt[gds]
let loss_x4 = g/100e-6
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
