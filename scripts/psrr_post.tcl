source [file join [file dirname [info script]] filter.tcl]

# psrr.txt: frequency, then the differential output, vddi and vdd as real and
# imaginary parts, for an ac stimulus on the supply. The rejection of a node
# is -20 log10 |v(node)/v(vdd)|, and each figure is its smallest over low to
# high; psrr_curves.txt keeps both gains in dB for the datasheet's plot
proc psrr_rejection {table node} {
    set file [dict get $table file]
    set rejection {}
    foreach nr [filter::column $table ${node}_re] ni [filter::column $table ${node}_im] \
        sr [filter::column $table vdd_re] si [filter::column $table vdd_im] {
        set supply [cx::abs [list $sr $si]]
        if {$supply <= 0} {
            error "$file: v(vdd) is zero"
        }
        set gain [expr {[cx::abs [list $nr $ni]]/$supply}]
        if {$gain <= 0} {
            error "$file: $node does not respond to the supply"
        }
        lappend rejection [expr {-20*log10($gain)}]
    }
    return $rejection
}

proc psrr_worst {frequency rejection low high} {
    set worst {}
    set at {}
    foreach f $frequency r $rejection {
        if {$f < $low*(1 - 1e-9) || $f > $high*(1 + 1e-9)} {
            continue
        }
        if {$worst eq "" || $r < $worst} {
            set worst $r
            set at $f
        }
    }
    list $worst $at
}

filter::main {
    set options [filter::options $argv {low 1e4 high 1e7}]
    set low [dict get $options low]
    set high [dict get $options high]
    if {!($low > 0 && $high > $low)} {
        error "the band $low to $high Hz is empty"
    }
    set table [filter::read_table [filter::input psrr.txt]]
    set frequency [filter::scale $table]
    filter::check_increasing $frequency "psrr.txt: frequency"
    if {[lindex $frequency 0] > $low*(1 + 1e-9) || [lindex $frequency end] < $high*(1 - 1e-9)} {
        error "psrr.txt: the sweep, [lindex $frequency 0] to [lindex $frequency end] Hz, does not cover $low to $high Hz"
    }
    set output [psrr_rejection $table out]
    set rail [psrr_rejection $table vddi]

    lassign [psrr_worst $frequency $output $low $high] psrr psrr_at
    lassign [psrr_worst $frequency $rail $low $high] vddi_psrr vddi_at
    filter::emit psrr_db $psrr
    filter::emit psrr_worst_khz [expr {$psrr_at/1e3}]
    filter::emit vddi_psrr_db $vddi_psrr
    filter::emit vddi_psrr_worst_khz [expr {$vddi_at/1e3}]

    set channel [open [filter::input psrr_curves.txt] w]
    puts $channel "frequency out_db vddi_db"
    foreach f $frequency o $output r $rail {
        puts $channel [format "%.6e %.4f %.4f" $f [expr {-$o}] [expr {-$r}]]
    }
    close $channel
}
