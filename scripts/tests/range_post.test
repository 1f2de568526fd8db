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

# range_lo crosses half the supply at 10 and 60 ns. Unshifted, the leaving
# gates are half off by 12 and 62 ns and the arriving ones half on from 15 and
# 65 ns; a shift (ns) moves the arriving gates of one toggle.
proc waveforms {rise_shift fall_shift {supply 1.8}} {
    set s $supply
    set r $rise_shift
    set f $fall_shift
    dict create \
        range_lo [concat [ramp 0 $s 9.5 10.5] [ramp $s 0 59.5 60.5]] \
        park [concat [ramp $s 0 11 13] [ramp 0 $s [expr {65 + $f}] [expr {67 + $f}]]] \
        parkb [concat [ramp 0 $s 10.5 12.5] [ramp $s 0 [expr {64 + $f}] [expr {66 + $f}]]] \
        connb [concat [ramp $s 0 [expr {14 + $r}] [expr {16 + $r}]] [ramp 0 $s 60.5 62.5]] \
        conn [concat [ramp 0 $s [expr {15 + $r}] [expr {17 + $r}]] [ramp $s 0 61 63]] \
        vdd [list [list 0 $s]]
}

proc write_tran {directory signals {columns {}}} {
    if {$columns eq ""} {
        set columns {range_lo conn connb park parkb vdd}
    }
    set channel [open [file join $directory range_tran.txt] w]
    puts $channel [join [concat time [lmap name $columns {string cat v( $name )}]] " "]
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step * 0.05}]
        set row [list [format %.6e [expr {$t * 1e-9}]]]
        foreach name $columns {
            lappend row [format %.6e [value_at [dict get $signals $name] $t]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

proc write_op {path level conn connb park parkb {supply 1.8}} {
    set channel [open $path w]
    puts $channel "range_lo v(range_lo) v(conn) v(connb) v(park) v(parkb) v(vdd)"
    puts $channel [join [list $level $level $conn $connb $park $parkb $supply] " "]
    close $channel
}

proc run_folder {name rise_shift fall_shift} {
    set directory [makeDirectory $name]
    write_tran $directory [waveforms $rise_shift $fall_shift]
    write_op [file join $directory range_op0.txt] 0 0 1.8 1.8 0
    write_op [file join $directory range_op1.txt] 1.8 1.8 0 0 1.8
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
    write_op [file join $directory range_op0.txt] 0 0.010 1.79 1.8 0
    write_op [file join $directory range_op1.txt] 1.8 1.77 0 0 1.8
    figure [range_post::figures $directory] gate_rail_mv
} -result {30.00}

test range-known-4 {a gate at the wrong rail reads the whole supply} -body {
    set directory [run_folder wrong 0 0]
    write_op [file join $directory range_op0.txt] 0 1.8 1.8 1.8 0
    figure [range_post::figures $directory] gate_rail_mv
} -result {1800.00}

test range-known-5 {supply of 1.62 V scales the thresholds} -body {
    set directory [makeDirectory low_supply]
    write_tran $directory [waveforms 0 0 1.62]
    write_op [file join $directory range_op0.txt] 0 0 1.62 1.62 0 1.62
    write_op [file join $directory range_op1.txt] 1.62 1.62 0 0 1.62 1.62
    set figures [range_post::figures $directory]
    list [figure $figures gap_ns] [figure $figures settle_ns]
} -result {3.000 6.938}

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
    write_op [file join $directory range_op0.txt] 0 0.030 1.8 1.8 0
    write_op [file join $directory range_op1.txt] 1.8 1.8 0.010 0 1.8
    figure [range_post::figures $directory] gate_rail_mv
} -result {30.00}

# inputs that must fail

test range-fail-1 {missing operating point} -body {
    set directory [run_folder missing 0 0]
    file delete [file join $directory range_op1.txt]
    range_post::figures $directory
} -returnCodes error -match glob -result {missing file*range_op1.txt}

test range-fail-2 {garbled value} -body {
    set directory [run_folder garbled 0 0]
    set channel [open [file join $directory range_tran.txt] a]
    puts $channel "1.0e-07 0.0 abc 1.8 1.8 0.0 1.8"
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
    write_tran $directory [waveforms 0 0] {range_lo conn connb park vdd}
    write_op [file join $directory range_op0.txt] 0 0 1.8 1.8 0
    write_op [file join $directory range_op1.txt] 1.8 1.8 0 0 1.8
    range_post::figures $directory
} -returnCodes error -result "column v(parkb) missing in [file join $::tcltest::temporaryDirectory no_column range_tran.txt]"

test range-fail-5 {header without data} -body {
    set directory [run_folder empty 0 0]
    set channel [open [file join $directory range_op0.txt] w]
    puts $channel "range_lo v(range_lo) v(conn) v(connb) v(park) v(parkb) v(vdd)"
    close $channel
    range_post::figures $directory
} -returnCodes error -match glob -result {*no data rows}

test range-fail-6 {range_lo never falls} -body {
    set directory [makeDirectory no_fall]
    set signals [waveforms 0 0]
    dict set signals range_lo [ramp 0 1.8 9.5 10.5]
    write_tran $directory $signals
    write_op [file join $directory range_op0.txt] 0 0 1.8 1.8 0
    write_op [file join $directory range_op1.txt] 1.8 1.8 0 0 1.8
    range_post::figures $directory
} -returnCodes error -result {range_lo does not toggle both ways}

test range-fail-7 {conn stuck low} -body {
    set directory [makeDirectory stuck]
    set signals [waveforms 0 0]
    dict set signals conn [list {0 0}]
    dict set signals connb [list {0 1.8}]
    write_tran $directory $signals
    write_op [file join $directory range_op0.txt] 0 0 1.8 1.8 0
    write_op [file join $directory range_op1.txt] 1.8 1.8 0 0 1.8
    range_post::figures $directory
} -returnCodes error -match glob -result {conn* never turned on*}

test range-fail-8 {conn never within the band} -body {
    set directory [makeDirectory slow]
    set signals [waveforms 0 0]
    dict set signals conn [concat [ramp 0 1.7 15 17] [ramp 1.7 0 61 63]]
    write_tran $directory $signals
    write_op [file join $directory range_op0.txt] 0 0 1.8 1.8 0
    write_op [file join $directory range_op1.txt] 1.8 1.8 0 0 1.8
    range_post::figures $directory
} -returnCodes error -match glob -result {conn not within 50.0 mV*}

test range-fail-9 {both operating points at one level} -body {
    set directory [run_folder one_level 0 0]
    write_op [file join $directory range_op1.txt] 0 0 1.8 1.8 0
    range_post::figures $directory
} -returnCodes error -result {operating points do not cover both range_lo levels}

test range-fail-10 {script exits non-zero on a missing folder} -body {
    set code [catch {exec [info nameofexecutable] $script [file join [temporaryDirectory] absent]} message]
    list $code [string match "*missing file*" $message]
} -result {1 1}

test range-main-1 {script prints figure lines} -body {
    exec [info nameofexecutable] $script [run_folder main 0 0]
} -result "overlap_ns = 0.000\ngap_ns = 3.000\nsettle_ns = 6.944\ngate_rail_mv = 0.00"

cleanupTests
