# mim sizes of the ladder from the prototype and the cells' capacitance at tt,
# and the netlist of its banks
# usage: tclsh scripts/caps.tcl spice/prototype.spice spice/nodecap_tt.txt > spice/caps.spice

source [file join [file dirname [file normalize [info script]]] banks.tcl]

proc read_values {path pattern} {
    set f [open $path]
    set text [read $f]
    close $f
    set values [dict create]
    foreach {- name value} [regexp -all -inline -- $pattern $text] {
        if {![string is double -strict $value]} {
            error "$path: $name is not a number: $value"
        }
        dict set values $name $value
    }
    return $values
}

proc need {values names path} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
}

# width of a square cap_mim_m3_1 of c farads: 2 fF/um2 on (w + 0.15 um)^2
proc mim_width {c} {
    if {$c <= 0} {
        error "no room for a mim capacitor: [format %.3g $c] F"
    }
    return [expr {sqrt($c / 2e-15) - 0.15}]
}

lassign $argv proto_path listing_path
if {$listing_path eq ""} {
    puts stderr "usage: caps.tcl PROTOTYPE LISTING"
    exit 2
}
if {[catch {
    set proto [read_values $proto_path {proto_(\w+)\s*=\s*(\S+)}]
    need $proto {c1 l2 c2 c3 l4 c4 c5} $proto_path
    set cells [read_values $listing_path {(\w+)\s*=\s*(\S+)}]
    need $cells {gmcell_in_ff gmcell_out_ff gmin_out_ff cmquad_ff cancel_off_ff cancel_on_extra_ff gateload_ff capsw_off_ff capsw_on_extra_ff lag_ff} $listing_path
} message]} {
    puts stderr "caps.tcl: $message"
    exit 1
}

# half-circuit unit capacitance: 10 kOhm at the 4 MHz edge
set c0 [expr {1.0 / (2 * acos(-1) * 4e6 * 1e4)}]
set load 1e-12

# the 2 MHz range droops more under the cells' loss, since the phase lag that
# offsets it halves; its cancel cells take back about 0.01 gm of that loss, and
# banks 2.4% small centre the ratio of the edges over the corners and the ends
# of supply and temperature (doc/notes/range-ratio-drift.md)
set bank_trim 0.976

# bank B makes the node twice its 2 MHz value; the 1 MHz range has its cancel
# cells and the lag resistors, whose lag raises its edge by about 0.5% against
# the 2 MHz range's, so bank B is 1% large (doc/notes/vlo-ripple.md)
set vlo_trim 1.010

dict with cells {
    set cin [expr {$gmcell_in_ff * 1e-15}]
    set cout [expr {$gmcell_out_ff * 1e-15}]
    set cmin [expr {$gmin_out_ff * 1e-15}]
    set cquad [expr {$cmquad_ff * 1e-15}]
    set cx [expr {$cancel_off_ff * 1e-15}]
    set cxon [expr {$cancel_on_extra_ff * 1e-15}]
    set csw [expr {$capsw_off_ff * 1e-15}]
    set cswon [expr {$capsw_on_extra_ff * 1e-15}]
    set clag [expr {$lag_ff * 1e-15}]
    # gate load per um of its n device's width (p device 4 times as wide, L = 1 um)
    set cgate [expr {$gateload_ff * 1e-15 / 2.0}]
}

# A bank that is pure mim doubles only the mim share of its node: the ratio
# C_lo/C_hi = 1 + C_bank/(C_mim + C_mos) then moves with the mim corner (+-12%)
# and with the gates' capacitance (-7% at -40 C, +3 to +6% at 85 C). A bank
# whose mim and mos shares are those of its node holds the ratio at 1 + trim.
# Each bank unit therefore carries lvt gates behind its switch (n 1 : p 4 at
# L = 1 um, biased at vcm against vss and vddi like the cells' inputs, which
# they track within 1% over process and temperature), sized so that the
# bank's mos (gates, switch channels, cancel cell) is the trim times the
# node's. The 1 pF load at V5 follows neither the mim nor the gates: counting
# half of it as mos balances its error at the two ends of the mim corner and
# temperature.
set load_share 0.5

# fixed capacitance of each node, per side: inputs, outputs, quad, cancel cell
# with its sources open, lag cells in front of the gyrators' inputs, parked
# switch units of both banks
set lags [dict create c1 1 cl2 2 c3 2 cl4 2 c5 1]
set fixed [dict create]
foreach node {c1 cl2 c3 cl4 c5} cell [list $cmin $cx $cx $cx $load] {
    set switches [expr {[banks::switches a $node] + [banks::switches b $node]}]
    dict set fixed $node [expr {2*$cin + 2*$cout + $cquad + $cell \
        + [dict get $lags $node]*$clag + $switches*$csw}]
}
# a cancel cell switched in with the banks adds its channels to X2, V3 and X4;
# each of those banks' units gives up its share
set cancel_extra [dict create c1 0 cl2 $cxon c3 $cxon cl4 $cxon c5 0]
# the share of each node that the bank's mos tracks
set tracked [dict create c1 [dict get $fixed c1] cl2 [dict get $fixed cl2] \
    c3 [dict get $fixed c3] cl4 [dict get $fixed cl4] \
    c5 [expr {[dict get $fixed c5] - (1 - $load_share) * $load}]]
set gate_name [dict create c1 g1 cl2 gl2 c3 g3 cl4 gl4 c5 g5]
set proto_name [dict create c1 c1 cl2 l2 c3 c3 cl4 l4 c5 c5 c2 c2 c4 c4]
set bank_name [dict create c1 b1 cl2 bl2 c3 b3 cl4 bl4 c5 b5 c2 b2 c4 b4]
set bank_b_name [dict create c1 bv1 cl2 bvl2 c3 bv3 cl4 bvl4 c5 bv5 c2 bv2 c4 bv4]
set gate_b_name [dict create c1 gv1 cl2 gvl2 c3 gv3 cl4 gvl4 c5 gv5]

puts "* generated by scripts/caps.tcl from $proto_path and $listing_path, do not edit"
set params {}
foreach node {c1 cl2 c3 cl4 c5} {
    set total [expr {[dict get $proto [dict get $proto_name $node]] * $c0}]
    set mim [expr {$total - [dict get $fixed $node]}]
    puts [format "* %-3s total %6.3f pF, fixed %6.3f pF" $node [expr {$total*1e12}] [expr {[dict get $fixed $node]*1e12}]]
    # floating pair across the node: each half is a quarter of the half-circuit value
    if {[catch {lappend params "w_$node=[format %.3f [mim_width [expr {$mim / 4}]]]"} message]} {
        puts stderr "caps.tcl: node $node: $message"
        exit 1
    }
    # a connected unit also brings its switches' channel and plate junctions
    set n_units [banks::units a $node]
    # gates of one unit, per side: the trim times the tracked share, less the
    # switches' and the cancel cell's connected channels
    set gate [expr {($bank_trim * [dict get $tracked $node] \
        - $n_units * ($cswon - $csw) - [dict get $cancel_extra $node]) / $n_units}]
    if {$gate <= 0} {
        puts stderr "caps.tcl: node $node: no room for bank gates"
        exit 1
    }
    set bank [expr {($bank_trim * $total / $n_units - $cswon + $csw \
        - [dict get $cancel_extra $node] / $n_units - $gate) / 4}]
    puts [format "*     bank A unit: gates %6.3f pF, mim %6.3f pF a side" [expr {$gate*1e12}] [expr {4*$bank*1e12}]]
    lappend params "w_[dict get $bank_name $node]=[format %.3f [mim_width $bank]]"
    lappend params "w_[dict get $gate_name $node]=[format %.3f [expr {$gate / $cgate}]]"

    # bank B: the 2 MHz node again, mim and mos in its proportions
    set n_units [banks::units b $node]
    set scale [expr {$vlo_trim * (1 + $bank_trim)}]
    set gate [expr {($scale * [dict get $tracked $node] - $n_units * ($cswon - $csw)) / $n_units}]
    if {$gate <= 0} {
        puts stderr "caps.tcl: node $node: no room for bank B gates"
        exit 1
    }
    set bank [expr {($scale * $total / $n_units - $cswon + $csw - $gate) / 4}]
    puts [format "*     bank B unit: gates %6.3f pF, mim %6.3f pF a side" [expr {$gate*1e12}] [expr {4*$bank*1e12}]]
    lappend params "w_[dict get $bank_b_name $node]=[format %.3f [mim_width $bank]]"
    lappend params "w_[dict get $gate_b_name $node]=[format %.3f [expr {$gate / $cgate}]]"
}
foreach node {c2 c4} {
    set total [expr {[dict get $proto $node] * $c0}]
    puts [format "* %-3s total %6.3f pF a side, floating" $node [expr {$total*1e12}]]
    lappend params "w_$node=[format %.3f [mim_width $total]]"
    set bank [expr {$bank_trim * $total / [banks::units a $node]}]
    lappend params "w_[dict get $bank_name $node]=[format %.3f [mim_width $bank]]"
    set bank [expr {$vlo_trim * (1 + $bank_trim) * $total / [banks::units b $node]}]
    lappend params "w_[dict get $bank_b_name $node]=[format %.3f [mim_width $bank]]"
}
puts ".param [join $params { }]"
puts ""
puts [banks::netlist $params]
