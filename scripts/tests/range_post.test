package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. range_post.tcl]]
source $script

# piecewise-linear waveforms

proc value_at {points t} {
    lassign [lindex $points 0] t0 v0
    if {$t <= $t0} {
        return $v0
    }
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

proc ramp {from to start stop} {
    list [list $start $from] [list $stop $to]
}

# range_lo is high from 10 to 60 ns and range_vlo from 110 to 160 ns, so pair a
# toggles at 10, 60, 110 and 160 ns and pair b at 110 and 160 ns. Unshifted,
# the leaving gates are half off 2 ns after a toggle and the arriving ones half
# on from 5 ns after it; a shift (ns) moves the arriving gates of one toggle,
# the first cycle's for pair a.
proc cycle {prefix at rise_shift fall_shift supply} {
    set s $supply
    set r [expr {$at + $rise_shift}]
    set f [expr {$at + $fall_shift}]
    set a $at
    dict create \
        park$prefix [concat [ramp $s 0 [expr {$a + 11}] [expr {$a + 13}]] [ramp 0 $s [expr {$f + 65}] [expr {$f + 67}]]] \
        park${prefix}b [concat [ramp 0 $s [expr {$a + 10.5}] [expr {$a + 12.5}]] [ramp $s 0 [expr {$f + 64}] [expr {$f + 66}]]] \
        conn${prefix}b [concat [ramp $s 0 [expr {$r + 14}] [expr {$r + 16}]] [ramp 0 $s [expr {$a + 60.5}] [expr {$a + 62.5}]]] \
        conn$prefix [concat [ramp 0 $s [expr {$r + 15}] [expr {$r + 17}]] [ramp $s 0 [expr {$a + 61}] [expr {$a + 63}]]]
}

proc waveforms {rise_shift fall_shift {supply 1.8} {b_rise 0} {b_fall 0}} {
    set s $supply
    set signals [dict create \
        range_lo [concat [ramp 0 $s 9.5 10.5] [ramp $s 0 59.5 60.5]] \
        range_vlo [concat [ramp 0 $s 109.5 110.5] [ramp $s 0 159.5 160.5]] \
        vdd [list [list 0 $s]]]
    set first [cycle "" 0 $rise_shift $fall_shift $s]
    set second [cycle "" 100 0 0 $s]
    dict for {name points} $first {
        dict set signals $name [concat $points [dict get $second $name]]
    }
    dict for {name points} [cycle v 100 $b_rise $b_fall $s] {
        dict set signals $name $points
    }
    return $signals
}

proc write_tran {directory signals {columns {}}} {
    if {$columns eq ""} {
        set columns {range_lo range_vlo conn connb park parkb connv connvb parkv parkvb vdd}
    }
    set channel [open [file join $directory range_tran.txt] w]
    puts $channel [join [concat time [lmap name $columns {string cat v( $name )}]] " "]
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 0.05}]
        set row [list [format %.6e [expr {$t * 1e-9}]]]
        foreach name $columns {
            lappend row [format %.6e [value_at [dict get $signals $name] $t]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

# an operating point: the pins, then conn connb park parkb of each pair
proc write_op {path lo vlo pair_a pair_b {supply 1.8}} {
    set channel [open $path w]
    puts $channel "range_lo v(range_lo) v(range_vlo) v(conn) v(connb) v(park) v(parkb) v(connv) v(connvb) v(parkv) v(parkvb) v(vdd)"
    puts $channel [join [concat $lo $lo $vlo $pair_a $pair_b $supply] " "]
    close $channel
}

# gates of a pair on its rails, on or parked
proc on {{s 1.8}} {list $s 0 0 $s}
proc parked {{s 1.8}} {list 0 $s $s 0}

proc write_ops {directory {s 1.8}} {
    write_op [file join $directory range_op00.txt] 0 0 [parked $s] [parked $s] $s
    write_op [file join $directory range_op10.txt] $s 0 [on $s] [parked $s] $s
    write_op [file join $directory range_op01.txt] 0 $s [on $s] [on $s] $s
    write_op [file join $directory range_op11.txt] $s $s [on $s] [on $s] $s
}

proc run_folder {name rise_shift fall_shift {b_rise 0} {b_fall 0}} {
    set directory [makeDirectory $name]
    write_tran $directory [waveforms $rise_shift $fall_shift 1.8 $b_rise $b_fall]
    write_ops $directory
    return $directory
}

proc figure {figures name} {
    dict get $figures $name
}

# known answers

test range-known-1 {clean break-before-make, 3 ns gap both ways} -body {
    set figures [range_post::figures [run_folder known 0 0]]
    list [figure $figures overlap_ns] [figure $figures gap_ns] [figure $figures settle_ns] \
        [figure $figures gate_rail_mv]
} -result {0.000 3.000 6.944 0.00}

test range-known-2 {connect turns on 1 ns before park is off} -body {
    set figures [range_post::figures [run_folder overlap -4 0]]
    list [figure $figures overlap_ns] [figure $figures gap_ns]
} -result {1.000 -1.000}

test range-known-3 {rail distance at each level} -body {
    set directory [run_folder rail 0 0]
    write_op [file join $directory range_op00.txt] 0 0 {0.010 1.79 1.8 0} [parked]
    write_op [file join $directory range_op10.txt] 1.8 0 {1.77 0 0 1.8} [parked]
    figure [range_post::figures $directory] gate_rail_mv
} -result {30.00}

test range-known-4 {a gate at the wrong rail reads the whole supply} -body {
    set directory [run_folder wrong 0 0]
    write_op [file join $directory range_op00.txt] 0 0 {1.8 1.8 1.8 0} [parked]
    figure [range_post::figures $directory] gate_rail_mv
} -result {1800.00}

test range-known-5 {supply of 1.62 V scales the thresholds} -body {
    set directory [makeDirectory low_supply]
    write_tran $directory [waveforms 0 0 1.62]
    write_ops $directory 1.62
    set figures [range_post::figures $directory]
    list [figure $figures gap_ns] [figure $figures settle_ns]
} -result {3.000 6.938}

test range-known-6 {range_vlo alone must connect pair a} -body {
    set directory [run_folder vlo_alone 0 0]
    write_op [file join $directory range_op01.txt] 0 1.8 [parked] [on]
    figure [range_post::figures $directory] gate_rail_mv
} -result {1800.00}

test range-known-7 {range_lo alone must leave pair b parked} -body {
    set directory [run_folder lo_alone 0 0]
    write_op [file join $directory range_op10.txt] 1.8 0 [on] {0 1.8 1.78 0}
    figure [range_post::figures $directory] gate_rail_mv
} -result {20.00}

test range-known-8 {pair b connects 1 ns before it has parked off} -body {
    set figures [range_post::figures [run_folder overlap_b 0 0 -4 0]]
    list [figure $figures overlap_ns] [figure $figures gap_ns]
} -result {1.000 -1.000}

test range-known-9 {overlaps of both pairs add} -body {
    set figures [range_post::figures [run_folder overlap_ab -4 0 -4.5 0]]
    list [figure $figures overlap_ns] [figure $figures gap_ns]
} -result {2.500 -1.500}

# worst picked in both orders

test range-order-1 {fall toggle has the smaller gap, rise the longer settle} -body {
    set figures [range_post::figures [run_folder order_a 0 -1]]
    list [figure $figures gap_ns] [figure $figures settle_ns]
} -result {2.000 6.944}

test range-order-2 {rise toggle has the smaller gap, fall the longer settle} -body {
    set figures [range_post::figures [run_folder order_b -1 0]]
    list [figure $figures gap_ns] [figure $figures settle_ns]
} -result {2.000 6.944}

test range-order-3 {rail distance worst at the low level} -body {
    set directory [run_folder rail_low 0 0]
    write_op [file join $directory range_op00.txt] 0 0 {0.030 1.8 1.8 0} [parked]
    write_op [file join $directory range_op10.txt] 1.8 0 {1.8 0.010 0 1.8} [parked]
    figure [range_post::figures $directory] gate_rail_mv
} -result {30.00}

test range-order-4 {pair b has the smaller gap and the longer settle} -body {
    set figures [range_post::figures [run_folder order_c 0 0 0 -1.5]]
    list [figure $figures gap_ns] [figure $figures settle_ns]
} -result {1.500 6.944}

test range-order-5 {pair a has the smaller gap, pair b the larger} -body {
    set figures [range_post::figures [run_folder order_d -1.5 0 -1 0]]
    list [figure $figures gap_ns] [figure $figures settle_ns]
} -result {1.500 6.944}

test range-order-6 {a late pair b gate sets the settle} -body {
    set figures [range_post::figures [run_folder order_e 0 0 1 0]]
    list [figure $figures gap_ns] [figure $figures settle_ns]
} -result {3.000 7.944}

# inputs that must fail

test range-fail-1 {missing operating point} -body {
    set directory [run_folder missing 0 0]
    file delete [file join $directory range_op11.txt]
    range_post::figures $directory
} -returnCodes error -match glob -result {missing file*range_op11.txt}

test range-fail-2 {garbled value} -body {
    set directory [run_folder garbled 0 0]
    set channel [open [file join $directory range_tran.txt] a]
    puts $channel "2.1e-07 0.0 0.0 abc 1.8 1.8 0.0 0.0 1.8 1.8 0.0 1.8"
    close $channel
    range_post::figures $directory
} -returnCodes error -match glob -result {*non-numeric value 'abc'}

test range-fail-3 {truncated row} -body {
    set directory [run_folder truncated 0 0]
    set channel [open [file join $directory range_tran.txt] a]
    puts $channel "1.0e-07 0.0 0.0"
    close $channel
    range_post::figures $directory
} -returnCodes error -match glob -result {*fields, the header*}

test range-fail-4 {missing column} -body {
    set directory [makeDirectory no_column]
    write_tran $directory [waveforms 0 0] {range_lo range_vlo conn connb park parkb connv connvb parkv vdd}
    write_ops $directory
    range_post::figures $directory
} -returnCodes error -result "column v(parkvb) missing in [file join $::tcltest::temporaryDirectory no_column range_tran.txt]"

test range-fail-5 {header without data} -body {
    set directory [run_folder empty 0 0]
    set channel [open [file join $directory range_op00.txt] w]
    puts $channel "range_lo v(range_lo) v(range_vlo) v(conn) v(connb) v(park) v(parkb) v(connv) v(connvb) v(parkv) v(parkvb) v(vdd)"
    close $channel
    range_post::figures $directory
} -returnCodes error -match glob -result {*no data rows}

test range-fail-6 {range_lo never falls} -body {
    set directory [makeDirectory no_fall]
    set signals [waveforms 0 0]
    dict set signals range_lo [ramp 0 1.8 9.5 10.5]
    write_tran $directory $signals
    write_ops $directory
    range_post::figures $directory
} -returnCodes error -result {pair a is not toggled both ways}

test range-fail-7 {conn stuck low} -body {
    set directory [makeDirectory stuck]
    set signals [waveforms 0 0]
    dict set signals conn [list {0 0}]
    dict set signals connb [list {0 1.8}]
    write_tran $directory $signals
    write_ops $directory
    range_post::figures $directory
} -returnCodes error -match glob -result {conn* never turned on*}

test range-fail-8 {conn never within the band} -body {
    set directory [makeDirectory slow]
    set signals [waveforms 0 0]
    dict set signals connv [concat [ramp 0 1.7 115 117] [ramp 1.7 0 161 163]]
    write_tran $directory $signals
    write_ops $directory
    range_post::figures $directory
} -returnCodes error -match glob -result {connv not within 50.0 mV*}

test range-fail-9 {two operating points at one combination} -body {
    set directory [run_folder one_level 0 0]
    write_op [file join $directory range_op11.txt] 0 1.8 [on] [on]
    range_post::figures $directory
} -returnCodes error -result {operating points do not cover the four pin combinations}

test range-fail-10 {script exits non-zero on a missing folder} -body {
    set code [catch {exec [info nameofexecutable] $script [file join [temporaryDirectory] absent]} message]
    list $code [string match "*missing file*" $message]
} -result {1 1}

test range-main-1 {script prints figure lines} -body {
    exec [info nameofexecutable] $script [run_folder main 0 0]
} -result "overlap_ns = 0.000\ngap_ns = 3.000\nsettle_ns = 6.944\ngate_rail_mv = 0.00"

cleanupTests
