source [file join [file dirname [info script]] common.tcl]

# a psrr.txt of ten points a decade from 10 kHz to 20 MHz: v(vdd) is 0.5 at
# 30 deg, the output 45 dB and vddi 20 dB under it, with the excursions that
# each case names as {frequency dB below v(vdd)}; returns its path
proc psrr_case {name out_dips vddi_dips {drop {}} {start 0}} {
    file mkdir $::scratch_dir
    set path [file join $::scratch_dir $name]
    set channel [open $path w]
    set columns {frequency out_re out_im vddi_re vddi_im vdd_re vdd_im}
    puts $channel [join [lsearch -all -inline -not -exact $columns $drop] " "]
    set supply 0.5
    set phase [expr {acos(-1)/6}]
    for {set k $start} {$k <= 33} {incr k} {
        set f [expr {1e4*pow(10, $k/10.0)}]
        set levels {}
        foreach dips [list $out_dips $vddi_dips] level {45 20} {
            foreach {at db} $dips {
                if {abs($f/$at - 1) < 1e-6} {
                    set level $db
                }
            }
            lappend levels $level
        }
        lassign $levels out vddi
        set row [list frequency [format %.9e $f]]
        foreach node {out vddi} db [list $out $vddi] turn {0.3 -1.1} {
            set magnitude [expr {$supply*pow(10, -$db/20.0)}]
            lappend row ${node}_re [format %.9e [expr {$magnitude*cos($phase + $turn)}]]
            lappend row ${node}_im [format %.9e [expr {$magnitude*sin($phase + $turn)}]]
        }
        lappend row vdd_re [format %.9e [expr {$supply*cos($phase)}]]
        lappend row vdd_im [format %.9e [expr {$supply*sin($phase)}]]
        set values {}
        foreach {column value} $row {
            if {$column ne $drop} {
                lappend values $value
            }
        }
        puts $channel [join $values " "]
    }
    close $channel
    return $path
}

proc psrr_figures {r} {
    list [format %.2f [figure $r psrr_db]] [format %.0f [figure $r psrr_worst_khz]] \
        [format %.2f [figure $r vddi_psrr_db]] [format %.0f [figure $r vddi_psrr_worst_khz]]
}

# the smallest rejection in the band, against v(vdd) and not against 1
test psrr-1.1 {worst output and rail rejection} -body {
    psrr_figures [post psrr_post.tcl [list psrr.txt [psrr_case a.txt {1e6 38} {1e5 15}]]]
} -result {38.00 1000 15.00 100}

# two excursions in both orders: the deeper one is taken wherever it lies
test psrr-1.2 {deeper excursion second} -body {
    psrr_figures [post psrr_post.tcl [list psrr.txt [psrr_case b.txt {1e5 41 1e6 39} {1e5 18 1e6 16}]]]
} -result {39.00 1000 16.00 1000}

test psrr-1.3 {deeper excursion first} -body {
    psrr_figures [post psrr_post.tcl [list psrr.txt [psrr_case c.txt {1e5 39 1e6 41} {1e5 16 1e6 18}]]]
} -result {39.00 100 16.00 100}

# 20 MHz lies outside 10 kHz to 10 MHz; a band to the last point takes it
test psrr-1.4 {excursion outside the band is left out} -body {
    psrr_figures [post psrr_post.tcl [list psrr.txt [psrr_case d.txt {1.99526231e7 20} {1.99526231e7 10}]]]
} -result {45.00 10 20.00 10}

test psrr-1.5 {band given} -body {
    lrange [psrr_figures [post psrr_post.tcl [list psrr.txt [psrr_case e.txt {1.99526231e7 20} {}]] \
        -high 1.995262315e7]] 0 1
} -result {20.00 19953}

# the curves for the datasheet: gains in dB, the output's dip at 1 MHz
test psrr-1.6 {curves written} -body {
    set r [post psrr_post.tcl [list psrr.txt [psrr_case f.txt {1e6 38} {1e5 15}]]]
    set table [filter::read_table [file join $::scratch_dir run$::run_count psrr_curves.txt]]
    set frequency [filter::scale $table]
    set k [lsearch -real -exact $frequency 1e6]
    list [llength $frequency] [format %.2f [lindex [filter::column $table out_db] $k]] \
        [format %.2f [lindex [filter::column $table vddi_db] 10]]
} -result {34 -38.00 -15.00}

# missing or garbled input
test psrr-2.1 {missing file fails} -body {
    failure [post psrr_post.tcl {}]
} -result {1 {} {psrr_post.tcl: psrr.txt: missing file}}

test psrr-2.2 {missing column fails} -body {
    failure [post psrr_post.tcl [list psrr.txt [psrr_case g.txt {} {} vddi_im]]]
} -match glob -result {1 {} {*psrr.txt: no column vddi_im*}}

test psrr-2.3 {sweep that starts inside the band fails} -body {
    failure [post psrr_post.tcl [list psrr.txt [psrr_case h.txt {} {} {} 3]]]
} -match glob -result {1 {} {*psrr.txt: the sweep, * does not cover 1e4 to 1e7 Hz}}

test psrr-2.4 {non-numeric value fails} -body {
    failure [post psrr_post.tcl {psrr.txt hd3_nan.txt}]
} -match glob -result {1 {} {*non-numeric value '-nan'}}

test psrr-2.5 {supply at zero fails} -body {
    set path [psrr_case i.txt {} {}]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set fields [lindex $lines 5]
    lset fields 5 0.0
    lset fields 6 0.0
    lset lines 5 [join $fields " "]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    failure [post psrr_post.tcl [list psrr.txt $path]]
} -match glob -result {1 {} {*psrr.txt: v(vdd) is zero}}

finish
