source [file join [file dirname [info script]] filter.tcl]

# ac_hi.txt and ac_lo.txt with rst_n high; with -reset 1, ac_hi_reset.txt and
# ac_lo_reset.txt with rst_n low, from 10 kHz to past the edge; clk is held
# low in all four
filter::main {
    set options [filter::options $argv {reset 1}]
    set reset [dict get $options reset]
    if {$reset ni {0 1}} {
        error "option -reset is 0 or 1, got $reset"
    }
    set worst 0.0
    foreach range {hi lo} {
        set path [filter::input ac_${range}.txt]
        set $range [filter::ac_figures $path]
        if {!$reset} {
            continue
        }
        set name ac_${range}_reset.txt
        set run [filter::read_gain [filter::input $name]]
        set reference [filter::read_gain $path]
        if {[catch {filter::gain_change $reference $run [dict get [set $range] fp]} change]} {
            error "$name: $change"
        }
        set worst [expr {max($worst, $change)}]
    }

    foreach range {hi lo} {
        set figures [set $range]
        filter::emit edge_${range}_mhz [expr {[dict get $figures fp]/1e6}]
        filter::emit ripple_${range}_db [dict get $figures ripple]
        filter::emit stop_${range}_db [dict get $figures stop]
    }
    filter::emit edge_ratio [expr {[dict get $hi fp]/[dict get $lo fp]}]
    if {$reset} {
        filter::emit reset_gain_change_db $worst
    }
}
