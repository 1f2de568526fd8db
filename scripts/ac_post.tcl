source [file join [file dirname [info script]] filter.tcl]

filter::main {
    filter::options $argv {}
    set hi [filter::ac_figures [filter::input ac_hi.txt]]
    set lo [filter::ac_figures [filter::input ac_lo.txt]]
    foreach range {hi lo} {
        set figures [set $range]
        filter::emit edge_${range}_mhz [expr {[dict get $figures fp]/1e6}]
        filter::emit ripple_${range}_db [dict get $figures ripple]
        filter::emit stop_${range}_db [dict get $figures stop]
    }
    filter::emit edge_ratio [expr {[dict get $hi fp]/[dict get $lo fp]}]
}
