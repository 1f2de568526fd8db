source [file join [file dirname [info script]] filter.tcl]

# tone_hi.txt, tone_lo.txt and tone_vlo.txt: time, vd = v(outp) - v(outn),
# vin at the filter's input pins; the tones are an in-band one (f1, or f1_vlo
# in the 1 MHz range) and 2 f_p of each range. With -f2_hi 0 (or -f2_lo 0,
# -f2_vlo 0) the second tone is read from tone_f2_hi.txt (tone_f2_lo.txt,
# tone_f2_vlo.txt), which holds the one number that the deck chose. The 1 MHz
# range settles for settle_vlo
filter::main {
    set options [filter::options $argv {f1 1e6 f1_vlo 250e3 f2_hi 8e6 f2_lo 4e6 f2_vlo 2e6 settle {} settle_vlo {}}]
    set figures {}
    foreach range {hi lo vlo} {
        set name tone_$range.txt
        set f2 [dict get $options f2_$range]
        if {$f2 == 0} {
            set f2 [filter::read_number [filter::input tone_f2_$range.txt]]
        }
        set f1 [dict get $options [expr {$range eq "vlo" ? "f1_vlo" : "f1"}]]
        set settle [dict get $options [expr {$range eq "vlo" ? "settle_vlo" : "settle"}]]
        set tones [list $f1 $f2]
        lassign [filter::read_time [filter::input $name] {vd vin}] time vd vin
        if {[catch {filter::window $time $settle $tones} window]} {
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
    set worst {}
    dict for {range rejection} $figures {
        filter::emit rejection_${range}_db $rejection
        if {$worst eq "" || $rejection < $worst} {
            set worst $rejection
        }
    }
    filter::emit rejection_db $worst
}
