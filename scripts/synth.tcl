source [file join [file dirname [info script]] ladder.tcl]

# elliptic low-pass by the degree equation and the zeros and poles of
# S. J. Orfanidis, "Lecture Notes on Elliptic Filter Design" (sections on the
# Landen transformations, the degree equation, and the zeros and poles),
# then the ladder's seven elements by Newton iteration on its polynomials.
namespace eval synth {
    variable order 5
    variable ripple_db 0.2
    variable stop_ratio 1.5
    # starting point, and the values that the architecture tabulates
    variable start {1.216 1.190 0.155 1.793 0.935 0.441 1.000}
}

# descending Landen moduli k_1, k_2, ... of k
proc synth::landen {k} {
    set moduli {}
    while {$k > 1e-16 && [llength $moduli] < 30} {
        set k [expr {($k/(1.0 + sqrt(1.0 - $k*$k)))**2}]
        lappend moduli $k
    }
    return $moduli
}

proc synth::ellipk {k} {
    set result [expr {acos(-1)/2.0}]
    foreach kn [synth::landen $k] {
        set result [expr {$result*(1.0 + $kn)}]
    }
    return $result
}

# cd(uK, k) and sn(uK, k) for complex u, by ascending the Landen moduli
proc synth::cde {u k} {
    synth::ascend [cx::cos [cx::scale $u [expr {acos(-1)/2.0}]]] $k
}

proc synth::sne {u k} {
    synth::ascend [cx::sin [cx::scale $u [expr {acos(-1)/2.0}]]] $k
}

proc synth::ascend {w k} {
    foreach kn [lreverse [synth::landen $k]] {
        set w [cx::div [cx::scale $w [expr {1.0 + $kn}]] \
            [cx::add {1.0 0.0} [cx::scale [cx::mul $w $w] $kn]]]
    }
    return $w
}

# inverses: u with cd(uK, k) = w, and with sn(uK, k) = w
proc synth::acde {w k} {
    set previous $k
    foreach kn [synth::landen $k] {
        set root [cx::sqrt [cx::sub {1.0 0.0} [cx::scale [cx::mul $w $w] [expr {$previous*$previous}]]]]
        set w [cx::scale [cx::div $w [cx::add {1.0 0.0} $root]] [expr {2.0/(1.0 + $kn)}]]
        set previous $kn
    }
    cx::scale [cx::acos $w] [expr {2.0/acos(-1)}]
}

proc synth::asne {w k} {
    cx::sub {1.0 0.0} [synth::acde $w $k]
}

# transmission zeros (rad/s, normalised), poles, and the design attenuation
proc synth::design {} {
    variable order
    variable ripple_db
    variable stop_ratio
    set k [expr {1.0/$stop_ratio}]
    set half [expr {$order/2}]

    set k1 [expr {$k**$order}]
    for {set i 1} {$i <= $half} {incr i} {
        set u [expr {(2.0*$i - 1.0)/$order}]
        set sn [lindex [synth::sne [list $u 0.0] $k] 0]
        set k1 [expr {$k1*$sn**4}]
    }
    set ep [expr {sqrt(10.0**($ripple_db/10.0) - 1.0)}]
    set es [expr {$ep/$k1}]
    set attenuation [expr {10.0*log10(1.0 + $es*$es)}]

    set zeros {}
    set poles {}
    set v0 [cx::mul {0.0 -1.0} [cx::scale [synth::asne [list 0.0 [expr {1.0/$ep}]] $k1] [expr {1.0/$order}]]]
    for {set i 1} {$i <= $half} {incr i} {
        set u [expr {(2.0*$i - 1.0)/$order}]
        set zeta [lindex [synth::cde [list $u 0.0] $k] 0]
        lappend zeros [expr {1.0/($k*$zeta)}]
        set p [cx::mul {0.0 1.0} [synth::cde [cx::sub [list $u 0.0] [cx::mul {0.0 1.0} $v0]] $k]]
        lappend poles $p [list [lindex $p 0] [expr {-[lindex $p 1]}]]
    }
    if {$order % 2} {
        lappend poles [cx::mul {0.0 1.0} [synth::sne [cx::mul {0.0 1.0} $v0] $k]]
    }
    foreach p $poles {
        if {[lindex $p 0] >= 0} {
            error "pole $p is not in the left half-plane"
        }
    }
    dict create zeros $zeros poles $poles attenuation $attenuation k1 $k1
}

# monic polynomial with the given roots, real coefficients in ascending powers
proc synth::monic {roots} {
    set coefficients {{1.0 0.0}}
    foreach root $roots {
        set next [lrepeat [expr {[llength $coefficients] + 1}] {0.0 0.0}]
        set index 0
        foreach c $coefficients {
            lset next $index+1 [cx::add [lindex $next $index+1] $c]
            lset next $index [cx::sub [lindex $next $index] [cx::mul $c $root]]
            incr index
        }
        set coefficients $next
    }
    lmap c $coefficients {lindex $c 0}
}

# two resonances and the five lower coefficients of the monic denominator
proc synth::residuals {values target zeros} {
    lassign $values c1 l2 c2 c3 l4 c4 c5
    lassign $zeros low high
    set result [list [expr {$l2*$c2 - 1.0/($high*$high)}] [expr {$l4*$c4 - 1.0/($low*$low)}]]
    set denominator [ladder::denominator [ladder::elements $values]]
    set lead [lindex $denominator end]
    foreach a [lrange $denominator 0 end-1] d [lrange $target 0 end-1] {
        lappend result [expr {$a/$lead - $d}]
    }
    return $result
}


proc synth::elements {} {
    variable start
    set design [synth::design]
    set zeros [lsort -real [dict get $design zeros]]
    set target [synth::monic [dict get $design poles]]
    set values $start
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set r [synth::residuals $values $target $zeros]
        set size [tcl::mathfunc::max {*}[lmap x $r {expr {abs($x)}}]]
        if {$size < 1e-12} {
            return $values
        }
        set jacobian [lrepeat 7 [lrepeat 7 0.0]]
        for {set col 0} {$col < 7} {incr col} {
            set h [expr {1e-7*[lindex $values $col]}]
            set up $values
            set down $values
            lset up $col [expr {[lindex $values $col] + $h}]
            lset down $col [expr {[lindex $values $col] - $h}]
            set ru [synth::residuals $up $target $zeros]
            set rd [synth::residuals $down $target $zeros]
            for {set row 0} {$row < 7} {incr row} {
                lset jacobian $row $col [expr {([lindex $ru $row] - [lindex $rd $row])/(2.0*$h)}]
            }
        }
        set delta [filter::solve $jacobian [lmap x $r {expr {-$x}}]]
        set values [lmap x $values d $delta {expr {$x + $d}}]
        foreach x $values {
            if {$x <= 0} {
                error "Newton iteration left the positive elements: $values"
            }
        }
    }
    error "Newton iteration did not converge in 50 steps (residual $size)"
}

# passband spread, stopband from 1.6 to 10, edge over the -3 dB frequency
proc synth::response {values} {
    set elements [ladder::elements $values]
    set g0 [ladder::gain_db $elements 0.0]

    set low $g0
    set high $g0
    for {set i 0} {$i <= 20000} {incr i} {
        set g [ladder::gain_db $elements [expr {$i/20000.0}]]
        set low [expr {min($low, $g)}]
        set high [expr {max($high, $g)}]
    }

    set top -1e9
    set best 1.6
    set n 20000
    for {set i 0} {$i <= $n} {incr i} {
        set w [expr {1.6*10.0**($i/double($n))}]
        set g [ladder::gain_db $elements $w]
        if {$g > $top} {
            set top $g
            set best $w
        }
    }
    set a [expr {max(1.6, $best/1.0002)}]
    set b [expr {min(16.0, $best*1.0002)}]
    for {set i 0} {$i < 100} {incr i} {
        set m1 [expr {$a + ($b - $a)/3.0}]
        set m2 [expr {$b - ($b - $a)/3.0}]
        if {[ladder::gain_db $elements $m1] < [ladder::gain_db $elements $m2]} {
            set a $m1
        } else {
            set b $m2
        }
    }
    set top [expr {max($top, [ladder::gain_db $elements [expr {0.5*($a + $b)}]])}]

    set level [expr {$g0 - $filter::db3}]
    set a 1.0
    set b 1.5
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {0.5*($a + $b)}]
        if {[ladder::gain_db $elements $m] > $level} {
            set a $m
        } else {
            set b $m
        }
    }
    dict create ripple [expr {$high - $low}] stop [expr {$g0 - $top}] \
        ratio [expr {1.0/(0.5*($a + $b))}]
}

proc synth::write_spice {path values} {
    variable ::ladder::names
    set line .param
    foreach name $names value $values {
        append line [format " proto_%s=%.6f" $name $value]
    }
    set channel [open $path w]
    puts $channel "* generated by scripts/synth.tcl, do not edit"
    puts $channel $line
    close $channel
}

proc synth::main {argv} {
    variable start
    set root [file dirname [file dirname [file normalize [info script]]]]
    set out [file join $root spice prototype.spice]
    foreach {option value} $argv {
        if {$option ne "-out"} {
            error "unknown option $option (known: -out)"
        }
        set out $value
    }

    set design [synth::design]
    set values [synth::elements]
    set check [synth::response $values]
    set table [synth::response $start]

    foreach name $::ladder::names value $values {
        filter::emit proto_$name $value
    }
    lassign [lsort -real [dict get $design zeros]] low high
    filter::emit notch_l4c4 $low
    filter::emit notch_l2c2 $high
    filter::emit design_stop_db [dict get $design attenuation]
    filter::emit ripple_db [dict get $check ripple]
    filter::emit stop_db [dict get $check stop]
    filter::emit edge_ratio [dict get $check ratio]
    filter::emit start_ripple_db [dict get $table ripple]
    filter::emit start_stop_db [dict get $table stop]
    synth::write_spice $out $values
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    filter::main {synth::main $::argv}
}
