source [file join [file dirname [info script]] filter.tcl]

# noise.txt: frequency and onoise_spectrum in V/sqrt(Hz)
filter::main {
    set options [filter::options $argv {edge 4e6}]
    set table [filter::read_table [filter::input noise.txt]]
    set frequency [filter::scale $table]
    filter::check_increasing $frequency "noise.txt: frequency"
    set density [filter::column $table onoise_spectrum]
    if {[catch {filter::noise_rms $frequency $density $filter::f_start [dict get $options edge]} rms]} {
        error "noise.txt: $rms"
    }
    filter::emit noise_uvrms [expr {1e6*$rms}]
}
