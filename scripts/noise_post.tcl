source [file join [file dirname [info script]] filter.tcl]

# noise.txt (4 MHz range) and noise_vlo.txt (1 MHz range): frequency and
# onoise_spectrum in V/sqrt(Hz), each integrated from 10 kHz to its range's edge
proc noise_rms {name edge} {
    set table [filter::read_table [filter::input $name]]
    set frequency [filter::scale $table]
    filter::check_increasing $frequency "$name: frequency"
    set density [filter::column $table onoise_spectrum]
    if {[catch {filter::noise_rms $frequency $density $filter::f_start $edge} rms]} {
        error "$name: $rms"
    }
    return $rms
}

filter::main {
    set options [filter::options $argv {edge 4e6 edge_vlo 1e6}]
    set hi [noise_rms noise.txt [dict get $options edge]]
    set vlo [noise_rms noise_vlo.txt [dict get $options edge_vlo]]
    filter::emit noise_uvrms [expr {1e6*$hi}]
    filter::emit noise_vlo_uvrms [expr {1e6*$vlo}]
}
