source [file join [file dirname [info script]] filter.tcl]

# inpole.txt: frequency and gdb of the input node's differential voltage
# against the source; with -edge 0 the edge is measured from ac_hi.txt
filter::main {
    set options [filter::options $argv {edge 4e6}]
    if {[dict get $options edge] == 0} {
        dict set options edge [dict get [filter::ac_figures [filter::input ac_hi.txt]] fp]
    }
    lassign [filter::read_gain [filter::input inpole.txt]] frequency gain
    set lf [filter::logs $frequency]
    set level [expr {[lindex $gain 0] - $filter::db3}]
    if {[catch {filter::crossing_down $lf $gain $level} x]} {
        error "inpole.txt: gain never falls 3 dB below its value at [lindex $frequency 0] Hz"
    }
    set pole [expr {exp($x)}]
    filter::emit in_pole_mhz [expr {$pole/1e6}]
    filter::emit in_pole_ratio [expr {$pole/[dict get $options edge]}]
}
