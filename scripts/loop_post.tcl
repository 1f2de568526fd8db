source [file join [file dirname [info script]] filter.tcl]

# loop.txt from Tian's probe; the columns are described at filter::loop_gain.
# Tian's method follows M. Tian et al., "Striving for Small-Signal Stability".
filter::main {
    filter::options $argv {}
    set table [filter::read_table [filter::input loop.txt]]
    set frequency [filter::scale $table]
    filter::check_increasing $frequency "loop.txt: frequency"
    set loop {}
    foreach vr [filter::column $table vv_re] vi [filter::column $table vv_im] \
        ir [filter::column $table ii_re] ii [filter::column $table ii_im] {
        if {[catch {filter::loop_gain [list $vr $vi] [list $ir $ii]} t]} {
            error "loop.txt: $t"
        }
        lappend loop $t
    }
    if {[catch {filter::margins $frequency $loop} margins]} {
        error "loop.txt: $margins"
    }
    if {[dict get $margins note] ne ""} {
        puts stderr "loop_post.tcl: [dict get $margins note]"
    }
    filter::emit phase_margin_deg [dict get $margins pm]
    filter::emit gain_margin_db [dict get $margins gm]
    filter::emit crossover_khz [expr {[dict get $margins fc]/1e3}]
}
