source [file join [file dirname [info script]] filter.tcl]

# startup.txt: time, vddi and idd, the supply current drawn (positive); the
# supply ramp starts at t0 and lasts 10 us
filter::main {
    set options [filter::options $argv {t0 1e-6}]
    lassign [filter::read_time [filter::input startup.txt] {vddi idd}] time vddi idd
    if {[catch {filter::startup $time $vddi $idd [dict get $options t0]} result]} {
        error "startup.txt: $result"
    }
    filter::emit startup_us [expr {1e6*[dict get $result time]}]
    filter::emit idd_ma [expr {1e3*[dict get $result current]}]
    filter::emit vddi_v [dict get $result final]
}
