source [file join [file dirname [info script]] common.tcl]

# an ac run folder with one post.log a sample, as ac_post.tcl writes it;
# samples is a list of {edge_hi edge_lo edge_vlo} triples, or of raw post.log texts
proc spread_run {corner samples {raw 0}} {
    set dir [file join $::scratch_dir spread[incr ::run_count]]
    file mkdir [file join $dir $corner]
    set k 0
    foreach sample $samples {
        set folder [file join $dir ${corner}_sample_[incr k]]
        file mkdir $folder
        if {$raw} {
            set text $sample
        } else {
            lassign $sample hi lo vlo
            set text "edge_hi_mhz = $hi\nripple_hi_db = 0.41\nstop_hi_db = 45.3\n"
            append text "edge_lo_mhz = $lo\nripple_lo_db = 0.57\nstop_lo_db = 45.9\nedge_ratio = 2\n"
            append text "edge_vlo_mhz = $vlo\nripple_vlo_db = 0.49\nstop_vlo_db = 45.2\n"
        }
        set channel [open [file join $folder post.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}

# runs scripts/spread.tcl; returns code, figures and the first line of stderr
proc spread {args} {
    set errors [file join $::scratch_dir spread_stderr.txt]
    set code [catch {
        exec [info nameofexecutable] [file join $::scripts_dir spread.tcl] {*}$args 2> $errors
    } out options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set channel [open $errors r]
    set err [lindex [split [string trim [read $channel]] \n] 0]
    close $channel
    set figures {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict create code $code figures $figures err $err out $out
}

file mkdir $scratch_dir
set three {{3.9 1.98 1.005} {4.0 2.0 0.995} {4.1 2.02 1.0}}

# known answers
test spread-1.1 {three samples read their mean, sigma and extremes} -body {
    set r [spread [spread_run tt $three] tt 3]
    list [dict get $r code] \
        [near [figure $r edge_hi_mhz_mean] 4.0 1e-9] \
        [near [figure $r edge_hi_mhz_sigma_pct] 2.5 1e-6] \
        [figure $r edge_hi_mhz_min] [figure $r edge_hi_mhz_max] \
        [near [figure $r edge_lo_mhz_mean] 2.0 1e-9] \
        [near [figure $r edge_lo_mhz_sigma_pct] 1.0 1e-6] \
        [near [figure $r edge_vlo_mhz_mean] 1.0 1e-9] \
        [near [figure $r edge_vlo_mhz_sigma_pct] 0.5 1e-6] \
        [figure $r edge_vlo_mhz_min] [figure $r edge_vlo_mhz_max]
} -result {0 1 1 3.9 4.1 1 1 1 1 0.995 1.005}

test spread-1.2 {sigma is the sample standard deviation over the mean} -body {
    # 4, 4, 4, 4.4: mean 4.1, sum of squares 0.12, sigma 0.2 = 4.878 % of the mean
    set r [spread [spread_run ss_cold {{4 2 1} {4 2 1} {4 2 1} {4.4 2 1}}] ss_cold 4]
    list [near [figure $r edge_hi_mhz_mean] 4.1 1e-9] \
        [near [figure $r edge_hi_mhz_sigma_pct] [expr {100*0.2/4.1}] 1e-4] \
        [near [figure $r edge_lo_mhz_sigma_pct] 0 1e-9]
} -result {1 1 1}

test spread-1.3 {the nominal run's folder and other corners are not samples} -body {
    set dir [spread_run tt $three]
    file mkdir [file join $dir ss_cold_sample_1]
    set r [spread $dir tt 3]
    list [dict get $r code] [near [figure $r edge_hi_mhz_mean] 4.0 1e-9]
} -result {0 1}

test spread-1.4 {the printed line names the corner, the count and the netlists} -body {
    set r [spread [spread_run tt $three] tt 3]
    string match "ac tt, 3 mismatch samples, drawn core extracted*" [dict get $r out]
} -result 1

# missing or garbled input fails
test spread-2.1 {a missing post.log fails} -body {
    set dir [spread_run tt $three]
    file delete [file join $dir tt_sample_2 post.log]
    set r [spread $dir tt 3]
    list [dict get $r code] [dict get $r figures] [dict get $r err]
} -result {1 {} {spread.tcl: tt_sample_2/post.log: missing file}}

test spread-2.2 {a garbled edge fails} -body {
    set dir [spread_run tt [list {3.9 1.98 1.0} {4.0x 2.0 1.0} {4.1 2.02 1.0}]]
    set r [spread $dir tt 3]
    list [dict get $r code] [dict get $r figures] [dict get $r err]
} -result {1 {} {spread.tcl: tt_sample_2/post.log: edge_hi_mhz is not a number: '4.0x'}}

test spread-2.3 {a sample without edge_lo fails} -body {
    set dir [spread_run tt [list "edge_hi_mhz = 4.0\nedge_vlo_mhz = 1.0\n" \
        "edge_hi_mhz = 4.0\nedge_lo_mhz = 2.0\nedge_vlo_mhz = 1.0\n"] 1]
    set r [spread $dir tt 2]
    list [dict get $r code] [dict get $r err]
} -result {1 {spread.tcl: tt_sample_1/post.log: no edge_lo_mhz}}

test spread-2.4 {an empty post.log fails} -body {
    set dir [spread_run tt [list "" "edge_hi_mhz = 4.0\nedge_lo_mhz = 2.0\nedge_vlo_mhz = 1.0\n"] 1]
    list [dict get [spread $dir tt 2] code]
} -result 1

test spread-2.5 {a figure given twice fails} -body {
    set text "edge_hi_mhz = 4.0\nedge_lo_mhz = 2.0\nedge_vlo_mhz = 1.0\nedge_hi_mhz = 4.1\n"
    set dir [spread_run tt [list $text $text] 1]
    list [dict get [spread $dir tt 2] code]
} -result 1

test spread-2.6 {fewer sample folders than asked for fails} -body {
    set r [spread [spread_run tt $three] tt 30]
    list [dict get $r code] [string match "*3 sample folders at tt, expected 30" [dict get $r err]]
} -result {1 1}

test spread-2.7 {a missing run folder fails} -body {
    set r [spread [file join $scratch_dir nowhere] tt 30]
    list [dict get $r code] [dict get $r figures]
} -result {1 {}}

test spread-2.8 {a sample count that is not a number fails} -body {
    list [dict get [spread [spread_run tt $three] tt three] code] \
        [dict get [spread [spread_run tt $three] tt 1] code]
} -result {1 1}

test spread-2.9 {a gap in the sample numbers fails} -body {
    set dir [spread_run tt $three]
    file rename [file join $dir tt_sample_3] [file join $dir tt_sample_4]
    list [dict get [spread $dir tt 3] code]
} -result 1

test spread-2.10 {wrong arguments fail} -body {
    list [dict get [spread] code] [dict get [spread a b] code]
} -result {1 1}

test spread-2.11 {a sample of a run from before the 1 MHz range fails} -body {
    set text "edge_hi_mhz = 4.0\nedge_lo_mhz = 2.0\n"
    set r [spread [spread_run tt [list $text $text] 1] tt 2]
    list [dict get $r code] [dict get $r figures] [dict get $r err]
} -result {1 {} {spread.tcl: tt_sample_1/post.log: no edge_vlo_mhz}}

finish
