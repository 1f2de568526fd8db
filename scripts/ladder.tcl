source [file join [file dirname [info script]] filter.tcl]

namespace eval ladder {
    variable names {c1 l2 c2 c3 l4 c4 c5}
}

# V5/Vs of the doubly terminated ladder (R = 1) at normalised frequency w.
# elements is a dict of c1 l2 c2 c3 l4 c4 c5. loss g puts a conductance g on
# V1, V3 and V5 and a resistance g in series with each inductor, as a
# gyrator node's conductance appears in the inductor it stands for. pole,
# when above zero, adds a first-order low-pass ahead of the ladder.
proc ladder::gain {elements w {loss 0.0} {pole 0.0}} {
    dict with elements {}
    set s [list 0.0 $w]

    set y1 [cx::add [list $loss 0.0] [cx::scale $s $c1]]
    set y3 [cx::add [list $loss 0.0] [cx::scale $s $c3]]
    set y5 [cx::add [list [expr {1.0 + $loss}] 0.0] [cx::scale $s $c5]]
    set z2 [ladder::branch $s $l2 $c2 $loss]
    set z4 [ladder::branch $s $l4 $c4 $loss]

    # from the load back to the source, with V5 = 1
    set v5 {1.0 0.0}
    set i4 [cx::mul $v5 $y5]
    set v3 [cx::add $v5 [cx::mul $i4 $z4]]
    set i2 [cx::add $i4 [cx::mul $v3 $y3]]
    set v1 [cx::add $v3 [cx::mul $i2 $z2]]
    set i1 [cx::add $i2 [cx::mul $v1 $y1]]
    set vs [cx::add $v1 $i1]

    set h [cx::div $v5 $vs]
    if {$pole > 0} {
        set h [cx::div $h [list 1.0 [expr {$w/$pole}]]]
    }
    return $h
}

# impedance of a lossy inductor in parallel with a capacitor
proc ladder::branch {s l c loss} {
    set inductor [cx::add [list $loss 0.0] [cx::scale $s $l]]
    cx::div $inductor [cx::add {1.0 0.0} [cx::mul [cx::scale $s $c] $inductor]]
}

proc ladder::gain_db {elements w {loss 0.0} {pole 0.0}} {
    expr {20.0*log10([cx::abs [ladder::gain $elements $w $loss $pole]])}
}

# lossless denominator Vs(s) as coefficients in ascending powers of s, with
# V5 = (1 + L2 C2 s^2)(1 + L4 C4 s^2)
proc ladder::denominator {elements} {
    dict with elements {}
    set d2 [list 1.0 0.0 [expr {$l2*$c2}]]
    set d4 [list 1.0 0.0 [expr {$l4*$c4}]]
    set v3 [ladder::padd $d4 [ladder::pmul [list 1.0 $c5] [list 0.0 $l4]]]
    set i2 [ladder::padd [ladder::pmul $d4 [list 1.0 $c5]] [ladder::pmul [list 0.0 $c3] $v3]]
    set v1 [ladder::padd [ladder::pmul $d2 $v3] [ladder::pmul $i2 [list 0.0 $l2]]]
    set i1 [ladder::padd [ladder::pmul $d2 $i2] [ladder::pmul [list 0.0 $c1] $v1]]
    ladder::trim [ladder::padd $v1 $i1]
}

proc ladder::padd {a b} {
    set result {}
    set n [expr {max([llength $a], [llength $b])}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$k < [llength $a] ? [lindex $a $k] : 0.0}]
        set y [expr {$k < [llength $b] ? [lindex $b $k] : 0.0}]
        lappend result [expr {$x + $y}]
    }
    return $result
}

proc ladder::pmul {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset result [expr {$i + $j}] [expr {[lindex $result $i+$j] + $x*$y}]
            incr j
        }
        incr i
    }
    return $result
}

proc ladder::trim {a} {
    while {[llength $a] > 1 && [lindex $a end] == 0.0} {
        set a [lrange $a 0 end-1]
    }
    return $a
}

proc ladder::elements {values} {
    variable names
    set result {}
    foreach name $names value $values {
        dict set result $name $value
    }
    return $result
}
