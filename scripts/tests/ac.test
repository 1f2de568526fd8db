source [file join [file dirname [info script]] common.tcl]

set vlo [scaled proto_2mhz.txt 0.5]

# the rst_n-low runs default to copies of the rst_n-high ones, the 1 MHz range
# to the 2 MHz prototype at half its frequencies
proc ac_files {hi lo {hi_reset {}} {lo_reset {}} {vlo {}} {vlo_reset {}}} {
    if {$hi_reset eq {}} {
        set hi_reset $hi
    }
    if {$lo_reset eq {}} {
        set lo_reset $lo
    }
    if {$vlo eq {}} {
        set vlo $::vlo
    }
    if {$vlo_reset eq {}} {
        set vlo_reset $vlo
    }
    list ac_hi.txt $hi ac_lo.txt $lo ac_vlo.txt $vlo \
        ac_hi_reset.txt $hi_reset ac_lo_reset.txt $lo_reset ac_vlo_reset.txt $vlo_reset
}

set both [ac_files proto_4mhz.txt proto_2mhz.txt]

# known answers on the synthesised prototype
test ac-1.1 {prototype at 4 MHz reads its edge, ripple and stopband} -body {
    set r [post ac_post.tcl $both]
    list [dict get $r code] \
        [near [figure $r edge_hi_mhz] 4.0 0.008] \
        [near [figure $r ripple_hi_db] 0.2 0.01] \
        [near [figure $r stop_hi_db] 46.4757 0.1]
} -result {0 1 1 1}

test ac-1.2 {prototype at 2 MHz reads its edge, ripple and stopband} -body {
    set r [post ac_post.tcl $both]
    list [near [figure $r edge_lo_mhz] 2.0 0.004] \
        [near [figure $r ripple_lo_db] 0.2 0.01] \
        [near [figure $r stop_lo_db] 46.4757 0.1] \
        [near [figure $r edge_ratio] 2.0 0.002]
} -result {1 1 1 1}

test ac-1.3 {ranges swapped in the files are read as given} -body {
    set r [post ac_post.tcl [ac_files proto_2mhz.txt proto_4mhz.txt]]
    list [near [figure $r edge_hi_mhz] 2.0 0.004] [near [figure $r edge_ratio] 0.5 0.001]
} -result {1 1}

test ac-1.8 {prototype at 1 MHz reads its edge, ripple and stopband} -body {
    set r [post ac_post.tcl $both]
    list [near [figure $r edge_vlo_mhz] 1.0 0.002] \
        [near [figure $r ripple_vlo_db] 0.2 0.01] \
        [near [figure $r stop_vlo_db] 46.4757 0.1] \
        [near [figure $r edge_ratio_vlo] 2.0 0.002]
} -result {1 1 1 1}

test ac-1.9 {ratio of the 2 MHz to the 1 MHz range, 0.98 MHz and swapped} -body {
    set low [post ac_post.tcl [ac_files proto_4mhz.txt proto_2mhz.txt {} {} [scaled proto_2mhz.txt 0.49]]]
    set swapped [post ac_post.tcl [ac_files proto_4mhz.txt $vlo {} {} proto_2mhz.txt]]
    list [format %.3f [figure $low edge_ratio_vlo]] [format %.3f [figure $swapped edge_ratio_vlo]] \
        [format %.2f [figure $swapped edge_vlo_mhz]]
} -result {2.041 0.500 2.00}

test ac-1.4 {edge moves smoothly and monotonically as node loss grows} -body {
    set edges {}
    set ripples {}
    foreach inverse {0 200 100 80 60 40 30} {
        set r [post ac_post.tcl [ac_files loss_$inverse.txt proto_2mhz.txt]]
        lappend edges [figure $r edge_hi_mhz]
        lappend ripples [figure $r ripple_hi_db]
    }
    set smooth 1
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {!($b < $a) || ($a - $b)/$a > 0.02} {
            set smooth 0
        }
    }
    foreach a [lrange $ripples 0 end-1] b [lrange $ripples 1 end] {
        if {!($b > $a)} {
            set smooth 0
        }
    }
    list $smooth [near [lindex $edges end] 3.90 0.02] [near [lindex $ripples 3] 0.63 0.02]
} -result {1 1 1}

test ac-1.5 {a 1.5 dB droop fails the 1.0 dB ripple limit} -body {
    set r [post ac_post.tcl [ac_files droop_4mhz.txt proto_2mhz.txt]]
    expr {[figure $r ripple_hi_db] > 1.0}
} -result 1

test ac-1.6 {an input pole at ten times the edge costs about 0.03 dB} -body {
    set a [post ac_post.tcl $both]
    set b [post ac_post.tcl [ac_files inpole_4mhz.txt proto_2mhz.txt]]
    near [expr {[figure $b ripple_hi_db] - [figure $a ripple_hi_db]}] 0.033 0.01
} -result 1

# missing or garbled input
test ac-2.1 {missing file fails} -body {
    failure [post ac_post.tcl {ac_hi.txt proto_4mhz.txt ac_hi_reset.txt proto_4mhz.txt}]
} -result {1 {} {ac_post.tcl: ac_lo.txt: missing file}}

test ac-2.2 {non-numeric gain fails} -body {
    failure [post ac_post.tcl [ac_files ac_nan.txt proto_2mhz.txt]]
} -match glob -result {1 {} {*ac_hi.txt: line 102: non-numeric value 'nan'}}

test ac-2.3 {missing gdb column fails} -body {
    failure [post ac_post.tcl [ac_files proto_4mhz.txt ac_vdb.txt]]
} -match glob -result {1 {} {*ac_lo.txt: no column gdb*}}

test ac-2.4 {lowest frequency above 10 kHz fails} -body {
    failure [post ac_post.tcl [ac_files ac_from20k.txt proto_2mhz.txt]]
} -match glob -result {1 {} {*ac_hi.txt: lowest frequency * is above 10000 Hz}}

test ac-2.5 {file that stops below 10 f_p fails} -body {
    failure [post ac_post.tcl [ac_files ac_to30m.txt proto_2mhz.txt]]
} -match glob -result {1 {} {*ac_hi.txt: highest frequency * is below 10 f_p*}}

test ac-2.6 {non-monotonic frequency fails} -body {
    failure [post ac_post.tcl [ac_files ac_nonmono.txt proto_2mhz.txt]]
} -match glob -result {1 {} {*ac_hi.txt: frequency is not increasing*}}

test ac-2.7 {short row fails} -body {
    failure [post ac_post.tcl [ac_files ac_ragged.txt proto_2mhz.txt]]
} -match glob -result {1 {} {*ac_hi.txt: line 102 has 1 fields, the header 2}}

# rst_n low against high: gain offsets of 0.25 dB and 0.05 dB, worse range in turn
test ac-3.1 {reset gain change, worse in the high range} -body {
    set r [post ac_post.tcl [ac_files proto_4mhz.txt proto_2mhz.txt cm_hi_up25.txt cm_lo_dn05.txt]]
    format %.3f [figure $r reset_gain_change_db]
} -result 0.250

test ac-3.2 {reset gain change, worse in the low range} -body {
    set r [post ac_post.tcl [ac_files proto_4mhz.txt proto_2mhz.txt cm_hi_dn10.txt cm_lo_up40.txt]]
    format %.3f [figure $r reset_gain_change_db]
} -result 0.400

test ac-3.9 {reset gain change, worse in the 1 MHz range} -body {
    set r [post ac_post.tcl [ac_files proto_4mhz.txt proto_2mhz.txt cm_hi_up25.txt cm_lo_dn05.txt \
        {} [scaled cm_lo_up40.txt 0.5]]]
    format %.3f [figure $r reset_gain_change_db]
} -result 0.400

test ac-3.10 {missing 1 MHz runs fail} -body {
    list [failure [post ac_post.tcl [lrange [ac_files proto_4mhz.txt proto_2mhz.txt] 0 end-2]]] \
        [failure [post ac_post.tcl {ac_hi.txt proto_4mhz.txt ac_lo.txt proto_2mhz.txt} -reset 0]]
} -result {{1 {} {ac_post.tcl: ac_vlo_reset.txt: missing file}} {1 {} {ac_post.tcl: ac_vlo.txt: missing file}}}

test ac-3.3 {equal runs give no change, the reset run ending at 30 MHz} -body {
    set r [post ac_post.tcl [ac_files proto_4mhz.txt proto_2mhz.txt ac_to30m.txt]]
    format %.4f [figure $r reset_gain_change_db]
} -result 0.0000

test ac-3.4 {a reset run that misses the passband fails} -body {
    failure [post ac_post.tcl [ac_files proto_4mhz.txt proto_2mhz.txt ac_from20k.txt]]
} -match glob -result {1 {} {*ac_hi_reset.txt: step run does not cover *}}

test ac-3.5 {missing reset run fails} -body {
    failure [post ac_post.tcl [subst {ac_hi.txt proto_4mhz.txt ac_lo.txt proto_2mhz.txt ac_vlo.txt $vlo
        ac_hi_reset.txt proto_4mhz.txt}]]
} -result {1 {} {ac_post.tcl: ac_lo_reset.txt: missing file}}

test ac-3.6 {garbled reset run fails} -body {
    failure [post ac_post.tcl [ac_files proto_4mhz.txt proto_2mhz.txt {} ac_nan.txt]]
} -match glob -result {1 {} {*ac_lo_reset.txt: line 102: non-numeric value 'nan'}}

# the ac bench's own runs: rst_n high only
test ac-3.7 {without the reset runs, no reset files and no reset figure} -body {
    set r [post ac_post.tcl [subst {ac_hi.txt proto_4mhz.txt ac_lo.txt proto_2mhz.txt ac_vlo.txt $vlo}] -reset 0]
    list [dict get $r code] [near [figure $r edge_hi_mhz] 4.0 0.008] [dict exists [dict get $r figures] reset_gain_change_db]
} -result {0 1 0}

test ac-3.8 {a reset option other than 0 or 1 fails} -body {
    failure [post ac_post.tcl $both -reset 2]
} -result {1 {} {ac_post.tcl: option -reset is 0 or 1, got 2}}

test ac-2.8 {header without data fails} -body {
    failure [post ac_post.tcl [ac_files ac_empty.txt proto_2mhz.txt]]
} -match glob -result {1 {} {*ac_hi.txt: fewer than two data rows}}

test ac-2.9 {gain that never falls 3 dB fails} -body {
    failure [post ac_post.tcl [ac_files ac_flat.txt proto_2mhz.txt]]
} -match glob -result {1 {} {*ac_hi.txt: gain never falls 3 dB*}}

test ac-2.10 {stray argument fails} -body {
    lindex [failure [post ac_post.tcl $both -edge 4e6]] 0
} -result 1

finish
