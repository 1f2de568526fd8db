# Drawing primitives for the core, in Magic with sky130A.magicrc.
# Coordinates are in um; Magic works in internal units of 5 nm (snap internal).
# Devices come from the kit's generators (magic::gencell); wires, vias and taps
# are painted here. Device geometry below is that of the kit's generators for
# nf = 1 with one row of gate contacts, read off their cells:
#   nfet: poly overhangs the diffusion by 0.13 on its bare side; the gate pad
#         (met1) lies 0.16 to 0.39 beyond the diffusion on its contact side
#   pfet: the nwell overhangs the diffusion by 0.31 on the bare side and 0.5
#         on the contact side; the gate pad lies 0.205 to 0.435 beyond the
#         diffusion
#   both: source/drain met1 strips 0.23 wide, 0.03 from the gate, as tall as the
#         diffusion; the diffusion extends 0.29 beyond the gate each side
#         (0.47 to the nwell's edge for a pfet)

namespace eval draw {
    variable parent ""
}

proc draw::u {x} {
    expr {int(round($x*200.0))}
}

proc draw::rect {layer x0 y0 x1 y1} {
    box [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# a square of side s centred on (x, y)
proc draw::square {layer x y s} {
    set h [expr {$s/2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias with their landing pads: via1 is the cut and its 0.055 surround,
# pads add the one-direction enclosure
proc draw::via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc draw::via2 {x y} {
    square metal2 $x $y 0.45
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc draw::via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.45
    square via3 $x $y 0.32
}

# horizontal and vertical wires of width w
proc draw::hwire {layer x0 x1 y w} {
    set h [expr {$w/2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc draw::vwire {layer x y0 y1 w} {
    set h [expr {$w/2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# substrate (p) or well (n) tap with contacts to met1, over x0..x1, y0..y1;
# contacts are inset 0.15 along the long side and 0.06 across it
proc draw::tap {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {
        rect psubdiff $x0 $y0 $x1 $y1
        set contact psubdiffcont
    } else {
        rect nsubdiff $x0 $y0 $x1 $y1
        set contact nsubdiffcont
    }
    if {$x1 - $x0 >= $y1 - $y0} {
        set ix {0.15 0.05 0.07}
        set iy {0.06 0.06 0.02}
    } else {
        set ix {0.06 0.06 0.02}
        set iy {0.15 0.05 0.07}
    }
    foreach layer [list $contact locali viali metal1] k {0 1 0 2} {
        set dx [lindex $ix $k]
        set dy [lindex $iy $k]
        rect $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 - $dx}] [expr {$y1 - $dy}]
    }
}

proc draw::via4 {x y} {
    square metal4 $x $y 1.6
    square metal5 $x $y 1.8
    square via4 $x $y 1.18
}

# a stack of vias from met1 to met4 at (x, y)
proc draw::stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# a port: its label on a piece of metal in the top cell
proc draw::pin {name layer x0 y0 x1 y1} {
    variable ports
    rect $layer $x0 $y0 $x1 $y1
    box [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    magic::label $name c $layer
    magic::port make
}

# one device from the kit's generator, with its bounding box's lower left at
# (x, y); draw::mos returns the geometry of a MOS
proc draw::device {type inst x y args} {
    variable parent
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::$type $inst {*}$args
    load $parent
}

# drawn width of a device: the generator puts w on the 10 nm grid
proc draw::drawn {w} {
    expr {round($w*100.0)/100.0}
}

# geometry of a MOS from the generator: w is a finger's width; fingers lie
# l + 0.29 apart, with a source/drain strip between each two and at the ends.
# Returns a dict: xc (centre), lo and hi (diffusion), g0 g1 (gate pad's y),
# strips (their centres, left to right), gates (fingers' centres), and xl, xr
# (the outer strips)
proc draw::mos {kind name w l xc diff_lo contact {nf 1}} {
    set w [drawn $w]
    # side: diffusion (n) or nwell (p) beyond the outer strip's centre;
    # below: bounding box under the diffusion with the contact on top, and
    # with it at the bottom
    if {$kind eq "n"} {
        set type sky130_fd_pr__nfet_01v8_lvt
        set side 0.145
        set pad {0.16 0.39}
        set below {0.13 0.44}
    } else {
        set type sky130_fd_pr__pfet_01v8_lvt
        set side 0.325
        set pad {0.205 0.435}
        set below {0.31 0.5}
    }
    set pf [expr {$l + 0.29}]
    set x [expr {$xc - $nf*$pf/2.0 - $side}]
    set hi [expr {$diff_lo + $w}]
    if {$contact eq "top"} {
        set y [expr {$diff_lo - [lindex $below 0]}]
        set flags {topc 1 botc 0}
        set g0 [expr {$hi + [lindex $pad 0]}]
        set g1 [expr {$hi + [lindex $pad 1]}]
    } else {
        set y [expr {$diff_lo - [lindex $below 1]}]
        set flags {topc 0 botc 1}
        set g0 [expr {$diff_lo - [lindex $pad 1]}]
        set g1 [expr {$diff_lo - [lindex $pad 0]}]
    }
    device $type $name $x $y w $w l $l nf $nf guard 0 {*}$flags viasrc 100 viadrn 100 viagate 100
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$xc + ($k - $nf/2.0)*$pf}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$xc + ($k + 0.5 - $nf/2.0)*$pf}]
    }
    dict create xc $xc lo $diff_lo hi $hi g0 $g0 g1 $g1 strips $strips gates $gates \
        xl [lindex $strips 0] xr [lindex $strips end] l $l
}
