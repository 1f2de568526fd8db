source [file join [file dirname [info script]] filter.tcl]

# hd3.txt: time and vd = v(outp) - v(outn); fund_mv is the fundamental's peak
filter::main {
    set options [filter::options $argv {f0 1e6 settle {}}]
    set f0 [dict get $options f0]
    lassign [filter::read_time [filter::input hd3.txt] vd] time vd
    if {[catch {filter::window $time [dict get $options settle] [list $f0]} window]} {
        error "hd3.txt: $window"
    }
    lassign [filter::fourier $time $vd {*}$window [list $f0 [expr {2*$f0}] [expr {3*$f0}]]] h1 h2 h3
    set fundamental [cx::abs $h1]
    if {$fundamental <= [cx::abs $h2] || $fundamental <= [cx::abs $h3]} {
        error "hd3.txt: the component at $f0 Hz is not the largest of the three"
    }
    filter::emit hd3_dbc [expr {20.0*log10([cx::abs $h3]/$fundamental)}]
    filter::emit hd2_dbc [expr {20.0*log10([cx::abs $h2]/$fundamental)}]
    filter::emit fund_mv [expr {1e3*$fundamental}]
}
