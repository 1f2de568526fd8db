package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] filter.tcl]

# pair a switches bank A and the cancel cells, on while range_lo or range_vlo
# is high; pair b switches bank B and the lag bypasses, on while range_vlo is
namespace eval range_post {
    variable pairs {a {conn connb park parkb} b {connv connvb parkv parkvb}}
    variable pins {range_lo range_vlo}
    variable band 0.05
}

# table reading

# the columns named, from an ngspice wrdata table read by filter::read_table
proc range_post::read_table {path columns} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set table [filter::read_table $path 1]
    set result [dict create]
    foreach name $columns {
        if {![dict exists $table column $name]} {
            error "column $name missing in $path"
        }
        dict set result $name [dict get $table column $name]
    }
    return $result
}

# intervals

# on-intervals of a signal, where sign * (v - threshold) > 0; crossings are
# interpolated linearly between samples
proc range_post::intervals {times values thresholds sign} {
    set result {}
    set start {}
    set previous_time {}
    set previous_level {}
    foreach t $times v $values threshold $thresholds {
        set level [expr {$sign * ($v - $threshold)}]
        if {$previous_time eq ""} {
            if {$level > 0} {
                set start $t
            }
        } elseif {($previous_level > 0) != ($level > 0)} {
            set crossing [expr {$previous_time + ($t - $previous_time) \
                * $previous_level / ($previous_level - $level)}]
            if {$level > 0} {
                set start $crossing
            } else {
                lappend result [list $start $crossing]
                set start {}
            }
        }
        set previous_time $t
        set previous_level $level
    }
    if {$start ne ""} {
        lappend result [list $start $previous_time]
    }
    return $result
}

proc range_post::union {a b} {
    set merged {}
    foreach span [lsort -real -index 0 [concat $a $b]] {
        lassign $span start end
        if {[llength $merged] && $start <= [lindex $merged end 1]} {
            set last [lindex $merged end 1]
            lset merged end 1 [expr {max($last, $end)}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}

proc range_post::intersection {a b} {
    set result {}
    foreach span_a $a {
        foreach span_b $b {
            set start [expr {max([lindex $span_a 0], [lindex $span_b 0])}]
            set end [expr {min([lindex $span_a 1], [lindex $span_b 1])}]
            if {$end > $start} {
                lappend result [list $start $end]
            }
        }
    }
    return $result
}

proc range_post::measure {spans} {
    set total 0.0
    foreach span $spans {
        set total [expr {$total + [lindex $span 1] - [lindex $span 0]}]
    }
    return $total
}

# figures

proc range_post::halves {supply} {
    lmap v $supply {expr {$v / 2.0}}
}

# the level that selects a pair: range_vlo for pair b, the higher pin for pair a
proc range_post::select {table pair} {
    if {$pair eq "b"} {
        return [dict get $table v(range_vlo)]
    }
    lmap lo [dict get $table v(range_lo)] vlo [dict get $table v(range_vlo)] {
        expr {max($lo, $vlo)}
    }
}

proc range_post::gates {pair} {
    variable pairs
    dict get $pairs $pair
}

# a gate is half on: conn and park above half the supply, connb and parkb below
proc range_post::gate_sign {gate} {
    expr {[string index $gate end] eq "b" ? -1 : 1}
}

proc range_post::gate_on {table gate} {
    set half [halves [dict get $table v(vdd)]]
    intervals [dict get $table time] [dict get $table v($gate)] $half [gate_sign $gate]
}

proc range_post::toggles {table pair} {
    set half [halves [dict get $table v(vdd)]]
    set high [intervals [dict get $table time] [select $table $pair] $half 1]
    set first [lindex [dict get $table time] 0]
    set last [lindex [dict get $table time] end]
    set result {}
    foreach span $high {
        lassign $span start end
        if {$start > $first} {
            lappend result [list $start rise]
        }
        if {$end < $last} {
            lappend result [list $end fall]
        }
    }
    set directions [lsort -unique [lmap toggle $result {lindex $toggle 1}]]
    if {$directions ne {fall rise}} {
        error "pair $pair is not toggled both ways"
    }
    return $result
}

# rail each gate settles to once range_lo has risen (rise) or fallen (fall)
proc range_post::rail {gate direction supply} {
    set active [expr {[string match conn* $gate] == ($direction eq "rise")}]
    set high [expr {$active == ([gate_sign $gate] > 0)}]
    expr {$high ? $supply : 0.0}
}

# time with a connect and a park gate of one pair both half on, both pairs
proc range_post::overlap {table} {
    set total 0.0
    foreach pair {a b} {
        lassign [gates $pair] conn connb park parkb
        foreach gate [gates $pair] {
            set on($gate) [gate_on $table $gate]
        }
        set connect [union $on($conn) $on($connb)]
        set parked [union $on($park) $on($parkb)]
        set total [expr {$total + [measure [intersection $connect $parked]]}]
    }
    return $total
}

proc range_post::window_ends {table toggles} {
    set ends {}
    foreach toggle [lrange $toggles 1 end] {
        lappend ends [lindex $toggle 0]
    }
    lappend ends [lindex [dict get $table time] end]
}

# smallest time from the last leaving gate half off to the first arriving gate
# half on, over every toggle of both pairs
proc range_post::gap {table} {
    set worst {}
    foreach pair {a b} {
        set gap [pair_gap $table $pair]
        if {$worst eq "" || $gap < $worst} {
            set worst $gap
        }
    }
    return $worst
}

proc range_post::pair_gap {table pair} {
    lassign [gates $pair] conn connb park parkb
    foreach gate [gates $pair] {
        set on($gate) [gate_on $table $gate]
    }
    set toggles [toggles $table $pair]
    set worst {}
    foreach toggle $toggles window_end [window_ends $table $toggles] {
        lassign $toggle time direction
        if {$direction eq "rise"} {
            set arriving [list $conn $connb]
            set leaving [list $park $parkb]
        } else {
            set arriving [list $park $parkb]
            set leaving [list $conn $connb]
        }
        set last_off {}
        foreach gate $leaving {
            set off {}
            foreach span $on($gate) {
                lassign $span start end
                if {$end > $time && $end < $window_end} {
                    set off $end
                }
                if {$start < $window_end && $end >= $window_end} {
                    error "$gate still on at [format %.3g $window_end] s"
                }
            }
            if {$off eq ""} {
                error "$gate never turned off after [format %.3g $time] s"
            }
            if {$last_off eq "" || $off > $last_off} {
                set last_off $off
            }
        }
        set first_on {}
        foreach gate $arriving {
            set on_time {}
            foreach span $on($gate) {
                lassign $span start end
                if {$start > $time && $start < $window_end} {
                    set on_time $start
                    if {$end < $window_end} {
                        error "$gate turned off again before [format %.3g $window_end] s"
                    }
                    break
                }
            }
            if {$on_time eq ""} {
                error "$gate never turned on after [format %.3g $time] s"
            }
            if {$first_on eq "" || $on_time < $first_on} {
                set first_on $on_time
            }
        }
        set gap [expr {$first_on - $last_off}]
        if {$worst eq "" || $gap < $worst} {
            set worst $gap
        }
    }
    return $worst
}

# longest time from a toggle until every gate of its pair stays within the
# band of its rail, both pairs
proc range_post::settle {table} {
    set worst {}
    foreach pair {a b} {
        set delay [pair_settle $table $pair]
        if {$worst eq "" || $delay > $worst} {
            set worst $delay
        }
    }
    return $worst
}

proc range_post::pair_settle {table pair} {
    variable band
    set times [dict get $table time]
    set supply [dict get $table v(vdd)]
    set toggles [toggles $table $pair]
    set worst {}
    foreach toggle $toggles window_end [window_ends $table $toggles] {
        lassign $toggle time direction
        set settled $time
        foreach gate [gates $pair] {
            set distance {}
            foreach v [dict get $table v($gate)] s $supply {
                lappend distance [expr {abs($v - [rail $gate $direction $s])}]
            }
            set bands [lrepeat [llength $distance] $band]
            foreach span [intervals $times $distance $bands 1] {
                lassign $span start end
                if {$end <= $time || $start >= $window_end} {
                    continue
                }
                if {$end >= $window_end} {
                    error "$gate not within [expr {$band * 1000}] mV of its rail by [format %.3g $window_end] s"
                }
                set settled [expr {max($settled, $end)}]
            }
        }
        set delay [expr {$settled - $time}]
        if {$worst eq "" || $delay > $worst} {
            set worst $delay
        }
    }
    return $worst
}

# largest distance of a gate from the rail its pins call for, over operating
# points that must cover the four pin combinations
proc range_post::gate_rail {tables} {
    set worst {}
    set levels {}
    foreach table $tables {
        set supply [lindex [dict get $table v(vdd)] 0]
        set combination {}
        foreach pin {range_lo range_vlo} {
            append combination [expr {[lindex [dict get $table v($pin)] 0] > $supply / 2.0}]
        }
        lappend levels $combination
        foreach pair {a b} {
            set level [lindex [select $table $pair] 0]
            set direction [expr {$level > $supply / 2.0 ? "rise" : "fall"}]
            foreach gate [gates $pair] {
                set v [lindex [dict get $table v($gate)] 0]
                set distance [expr {abs($v - [rail $gate $direction $supply])}]
                if {$worst eq "" || $distance > $worst} {
                    set worst $distance
                }
            }
        }
    }
    if {[lsort -unique $levels] ne {00 01 10 11}} {
        error "operating points do not cover the four pin combinations"
    }
    return $worst
}

proc range_post::figures {directory} {
    set names {v(range_lo) v(range_vlo) v(conn) v(connb) v(park) v(parkb) v(connv) v(connvb) v(parkv) v(parkvb) v(vdd)}
    set points {}
    foreach file {range_op00.txt range_op10.txt range_op01.txt range_op11.txt} {
        lappend points [read_table [file join $directory $file] $names]
    }
    set table [read_table [file join $directory range_tran.txt] [linsert $names 0 time]]
    if {[lsort -real -increasing [dict get $table time]] ne [dict get $table time]} {
        error "time column not increasing in range_tran.txt"
    }
    list \
        overlap_ns [format %.3f [expr {[overlap $table] * 1e9}]] \
        gap_ns [format %.3f [expr {[gap $table] * 1e9}]] \
        settle_ns [format %.3f [expr {[settle $table] * 1e9}]] \
        gate_rail_mv [format %.2f [expr {[gate_rail $points] * 1e3}]]
}

proc range_post::main {argv} {
    if {[llength $argv] == 1} {
        set directory [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        error "no run folder: give one or set SIGNOFF_DIR"
    }
    foreach {name value} [figures $directory] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {range_post::main $::argv} message]} {
        puts stderr "range_post: $message"
        exit 1
    }
}
