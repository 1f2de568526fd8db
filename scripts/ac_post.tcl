source [file join [file dirname [info script]] filter.tcl]

# ac_hi.txt, ac_lo.txt and ac_vlo.txt with rst_n high; with -reset 1,
# ac_RANGE_reset.txt with rst_n low for each, from 10 kHz to past the edge; clk
# is held low in all
filter::main {
    set options [filter::options $argv {reset 1}]
    set reset [dict get $options reset]
    if {$reset ni {0 1}} {
        error "option -reset is 0 or 1, got $reset"
    }
    set worst 0.0
    foreach range {hi lo vlo} {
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

    foreach range {hi lo vlo} {
        set figures [set $range]
        filter::emit edge_${range}_mhz [expr {[dict get $figures fp]/1e6}]
        filter::emit ripple_${range}_db [dict get $figures ripple]
        filter::emit stop_${range}_db [dict get $figures stop]
    }
    filter::emit edge_ratio [expr {[dict get $hi fp]/[dict get $lo fp]}]
    filter::emit edge_ratio_vlo [expr {[dict get $lo fp]/[dict get $vlo fp]}]
    if {$reset} {
        filter::emit reset_gain_change_db $worst
    }
}
