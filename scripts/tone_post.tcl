source [file join [file dirname [info script]] filter.tcl]

# tone_hi.txt and tone_lo.txt: time, vd = v(outp) - v(outn), vin at the
# filter's input pins; the tones are f1 and 2 f_p of each range. With -f2_hi 0
# (or -f2_lo 0) the second tone is read from tone_f2_hi.txt (tone_f2_lo.txt),
# which holds the one number that the deck chose
filter::main {
    set options [filter::options $argv {f1 1e6 f2_hi 8e6 f2_lo 4e6 settle {}}]
    set figures {}
    foreach range {hi lo} {
        set name tone_$range.txt
        set f2 [dict get $options f2_$range]
        if {$f2 == 0} {
            set f2 [filter::read_number [filter::input tone_f2_$range.txt]]
        }
        set tones [list [dict get $options f1] $f2]
        lassign [filter::read_time [filter::input $name] {vd vin}] time vd vin
        if {[catch {filter::window $time [dict get $options settle] $tones} window]} {
            error "$name: $window"
        }
        set inputs [filter::fourier $time $vin {*}$window $tones]
        set largest [tcl::mathfunc::max {*}[lmap in $inputs {cx::abs $in}]]
        set gains {}
        foreach out [filter::fourier $time $vd {*}$window $tones] in $inputs f $tones {
            if {[cx::abs $in] <= 1e-3*$largest || [cx::abs $out] == 0.0} {
                error "$name: no tone at $f Hz"
            }
            lappend gains [expr {20.0*log10([cx::abs $out]/[cx::abs $in])}]
        }
        dict set figures $range [expr {[lindex $gains 0] - [lindex $gains 1]}]
    }
    filter::emit rejection_hi_db [dict get $figures hi]
    filter::emit rejection_lo_db [dict get $figures lo]
    filter::emit rejection_db [expr {min([dict get $figures hi], [dict get $figures lo])}]
}
