source [file join [file dirname [info script]] common.tcl]
source [file join $scripts_dir ladder.tcl]

# the 1 MHz range: the 2 MHz cases at half their frequencies, its steps 0.05 dB
# each way unless given
set vlo [scaled proto_2mhz.txt 0.5]
set vlo_up05 [scaled cm_lo_up05.txt 0.5]
set vlo_dn05 [scaled cm_lo_dn05.txt 0.5]
set vlo_up40 [scaled cm_lo_up40.txt 0.5]

proc cm_files {hi_p hi_m lo_p lo_m {vlo_p {}} {vlo_m {}}} {
    if {$vlo_p eq {}} {
        set vlo_p $::vlo_up05
    }
    if {$vlo_m eq {}} {
        set vlo_m $::vlo_dn05
    }
    list cm_hi_0.txt proto_4mhz.txt cm_hi_p.txt $hi_p cm_hi_m.txt $hi_m \
        cm_lo_0.txt proto_2mhz.txt cm_lo_p.txt $lo_p cm_lo_m.txt $lo_m \
        cm_vlo_0.txt $::vlo cm_vlo_p.txt $vlo_p cm_vlo_m.txt $vlo_m
}

proc cm_figures {r} {
    lmap name {cm_gain_change_hi_db cm_gain_change_lo_db cm_gain_change_vlo_db cm_gain_change_db} {
        format %.3f [figure $r $name]
    }
}

# worst of four, each side worse in turn
test cm-1.1 {high range, step up worse} -body {
    cm_figures [post cm_post.tcl [cm_files cm_hi_up25.txt cm_hi_dn10.txt cm_lo_up05.txt cm_lo_dn05.txt]]
} -result {0.250 0.050 0.050 0.250}

test cm-1.2 {high range, step down worse} -body {
    cm_figures [post cm_post.tcl [cm_files cm_hi_up10.txt cm_hi_dn25.txt cm_lo_up05.txt cm_lo_dn05.txt]]
} -result {0.250 0.050 0.050 0.250}

test cm-1.3 {low range, step up worse} -body {
    cm_figures [post cm_post.tcl [cm_files cm_hi_up10.txt cm_hi_dn10.txt cm_lo_up40.txt cm_lo_dn05.txt]]
} -result {0.100 0.400 0.050 0.400}

test cm-1.4 {low range, step down worse} -body {
    cm_figures [post cm_post.tcl [cm_files cm_hi_up10.txt cm_hi_dn10.txt cm_lo_up05.txt cm_lo_dn40.txt]]
} -result {0.100 0.400 0.050 0.400}

test cm-1.5 {an edge moved 1% reads the passband difference up to f_p} -body {
    set r [post cm_post.tcl [cm_files cm_hi_shift.txt proto_4mhz.txt cm_lo_up05.txt cm_lo_dn05.txt]]
    set elements [ladder::elements {1.215477 1.189455 0.154611 1.792541 0.934644 0.441113 1.000438}]
    set expected 0.0
    set fp [expr {0.935*[dict get [filter::edge {*}[filter::read_gain [case proto_4mhz.txt]]] f3]}]
    for {set k 0} {$k <= 2000} {incr k} {
        set w [expr {1e4/4e6*($fp/1e4)**($k/2000.0)}]
        set change [expr {[ladder::gain_db $elements [expr {$w/1.01}]] - [ladder::gain_db $elements $w]}]
        set expected [expr {max($expected, abs($change))}]
    }
    list [near [figure $r cm_gain_change_hi_db] $expected 0.005] [expr {$expected > 0.05}]
} -result {1 1}

test cm-1.6 {a change above f_p only does not count} -body {
    cm_figures [post cm_post.tcl [cm_files cm_hi_stop.txt proto_4mhz.txt proto_2mhz.txt proto_2mhz.txt $vlo $vlo]]
} -result {0.000 0.000 0.000 0.000}

test cm-1.7 {1 MHz range, step up worse} -body {
    cm_figures [post cm_post.tcl [cm_files cm_hi_up10.txt cm_hi_dn10.txt cm_lo_up05.txt cm_lo_dn05.txt $vlo_up40]]
} -result {0.100 0.050 0.400 0.400}

# missing or garbled input
test cm-2.1 {missing run fails} -body {
    failure [post cm_post.tcl [lrange [cm_files cm_hi_up25.txt cm_hi_dn10.txt cm_lo_up05.txt cm_lo_dn05.txt] 0 end-2]]
} -result {1 {} {cm_post.tcl: cm_vlo_m.txt: missing file}}

test cm-2.6 {missing 2 MHz run fails} -body {
    failure [post cm_post.tcl [lrange [cm_files cm_hi_up25.txt cm_hi_dn10.txt cm_lo_up05.txt cm_lo_dn05.txt] 0 end-8]]
} -result {1 {} {cm_post.tcl: cm_lo_m.txt: missing file}}

test cm-2.2 {non-numeric step run fails} -body {
    failure [post cm_post.tcl [cm_files ac_nan.txt cm_hi_dn10.txt cm_lo_up05.txt cm_lo_dn05.txt]]
} -match glob -result {1 {} {*cm_hi_p.txt: line 102: non-numeric value 'nan'}}

test cm-2.3 {step run that does not cover 10 kHz fails} -body {
    failure [post cm_post.tcl [cm_files cm_hi_up25.txt ac_from20k.txt cm_lo_up05.txt cm_lo_dn05.txt]]
} -match glob -result {1 {} {*cm_hi_m.txt: step run does not cover 10000 Hz}}

test cm-2.4 {reference without a -3 dB point fails} -body {
    set files [cm_files cm_hi_up25.txt cm_hi_dn10.txt cm_lo_up05.txt cm_lo_dn05.txt]
    lset files 1 ac_flat.txt
    failure [post cm_post.tcl $files]
} -match glob -result {1 {} {*cm_hi_0.txt: gain never falls 3 dB*}}

test cm-2.5 {non-monotonic frequency fails} -body {
    failure [post cm_post.tcl [cm_files cm_hi_up25.txt cm_hi_dn10.txt ac_nonmono.txt cm_lo_dn05.txt]]
} -match glob -result {1 {} {*cm_lo_p.txt: frequency is not increasing*}}

finish
