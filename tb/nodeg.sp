nodeg: net differential conductance of X2, V3 and X4 over gm, every range (R6, R8)
.include $ROOT/spice/caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/ctrl_verilator.spice
.include $ROOT/spice/baregm.spice
.include $ROOT/tb/fixture.spice
xdut inp inn outp outn vcm iref range_lo range_vlo clk rst_n ready vdd 0 baregm

vsup vdd 0 {vdd}
vsig vsig 0 0

* sums the device conductances at each node's p side at the tuned operating point,
* in the 4 MHz range (hi), the 2 MHz range (lo) and the 1 MHz range (vlo):
* - the drains of the two cells that drive the node: main and injection inverters
*   (2, 6) of the cell whose outp is the node, (1, 7) of the cell whose outn is;
* - its cmquadx: the diode adds its gm, the wider cross inverter takes its gm away;
* - its cancel cell: the cross inverter from the n side takes its gm away (nil in
*   the hi range, where the cell's sources are open).
* The lag resistors of the 1 MHz range carry no dc, so they add no term.
* node_loss_min is the smallest of the nine figures. A device that is not found
* leaves its value at 0: any gm or gds that is not positive withholds every
* figure, so the rows fail rather than pass on a partial sum.
.options klu noopiter

.control
set lad = m.xdut.xladder
set n = sky130_fd_pr__nfet_01v8_lvt
set p = sky130_fd_pr__pfet_01v8_lvt
let missing = 0
let worst = 1
let loss = vector(9)

foreach range 0 1 2
  if $range = 1
    alter vrange dc = $&supply
  end
  if $range = 2
    alter vrange dc = 0
    alter vrangev dc = $&supply
  end
  op

* the tuned gm: one main inverter of a slave, four unit pairs
  let gref = 0
  foreach u a b c d
    set dn = "{$lad}.xota3a.xmn2{$u}.m{$n}"
    set dp = "{$lad}.xota3a.xmp2{$u}.m{$p}"
    let gn = 0
    let gp = 0
    let gn = @{$dn}[gm]
    let gp = @{$dp}[gm]
    if gn <= 0 | gp <= 0
      let missing = missing + 1
    end
    let gref = gref + gn + gp
  end

  foreach node 2 3 4
    if $node = 2
      set out = xota3a
      set in = xota3b
    end
    if $node = 3
      set out = xota4b
      set in = xota6a
    end
    if $node = 4
      set out = xota5a
      set in = xota5b
    end
    let g = 0
    foreach k 2 6 1 7
      set cell = $out
      if $k = 1 | $k = 7
        set cell = $in
      end
      foreach u a b c d
        set dn = "{$lad}.{$cell}.xmn{$k}{$u}.m{$n}"
        set dp = "{$lad}.{$cell}.xmp{$k}{$u}.m{$p}"
        let gdn = 0
        let gdp = 0
        let gdn = @{$dn}[gds]
        let gdp = @{$dp}[gds]
        if gdn <= 0 | gdp <= 0
          let missing = missing + 1
        end
        let g = g + gdn + gdp
      end
    end
* cmquadx: diode mn1/mp1 on p, cross mn4/mp4 from n into p
    set qn1 = "{$lad}.xcm{$node}.xmn1.m{$n}"
    set qp1 = "{$lad}.xcm{$node}.xmp1.m{$p}"
    set qn4 = "{$lad}.xcm{$node}.xmn4.m{$n}"
    set qp4 = "{$lad}.xcm{$node}.xmp4.m{$p}"
    let qn1 = 0
    let qp1 = 0
    let qn4 = 0
    let qp4 = 0
    let qn1 = @{$qn1}[gm]
    let qp1 = @{$qp1}[gm]
    let qn4 = @{$qn4}[gm]
    let qp4 = @{$qp4}[gm]
    if qn1 <= 0 | qp1 <= 0 | qn4 <= 0 | qp4 <= 0
      let missing = missing + 1
    end
    let g = g + qn1 + qp1 + @{$qn1}[gds] + @{$qp1}[gds]
    let g = g - qn4 - qp4 + @{$qn4}[gds] + @{$qp4}[gds]
* cancel cell: cross mn1/mp1 from n into p
    set cn1 = "{$lad}.xcx{$node}.xmn1.m{$n}"
    set cp1 = "{$lad}.xcx{$node}.xmp1.m{$p}"
    let cn1 = 0
    let cp1 = 0
    let cn1 = @{$cn1}[gds]
    let cp1 = @{$cp1}[gds]
    if cn1 <= 0 | cp1 <= 0
      let missing = missing + 1
    end
    let g = g - @{$cn1}[gm] - @{$cp1}[gm] + cn1 + cp1
    let loss[3*$range + $node - 2] = g/gref
    if g/gref < worst
      let worst = g/gref
    end
  end
end

if missing = 0
  let lhx2 = loss[0]
  let lhv3 = loss[1]
  let lhx4 = loss[2]
  let llx2 = loss[3]
  let llv3 = loss[4]
  let llx4 = loss[5]
  let lvx2 = loss[6]
  let lvv3 = loss[7]
  let lvx4 = loss[8]
  echo "node_loss_hi_x2 = $&lhx2"
  echo "node_loss_hi_v3 = $&lhv3"
  echo "node_loss_hi_x4 = $&lhx4"
  echo "node_loss_lo_x2 = $&llx2"
  echo "node_loss_lo_v3 = $&llv3"
  echo "node_loss_lo_x4 = $&llx4"
  echo "node_loss_vlo_x2 = $&lvx2"
  echo "node_loss_vlo_v3 = $&lvv3"
  echo "node_loss_vlo_x4 = $&lvx4"
  echo "node_loss_min = $&worst"
else
  echo "nodeg: $&missing device values not found, no figures"
end
.endc
.end
