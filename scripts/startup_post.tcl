source [file join [file dirname [info script]] filter.tcl]

# startup.txt: time, vddi, idd (the supply current drawn, positive), ready and
# vdd; the supply ramp starts at t0 and lasts 10 us
filter::main {
    set options [filter::options $argv {t0 1e-6}]
    set t0 [dict get $options t0]
    lassign [filter::read_time [filter::input startup.txt] {vddi idd ready vdd}] time vddi idd ready vdd
    if {[catch {
        set result [filter::startup $time $vddi $idd $t0]
        set rise [filter::ready $time $ready $vdd]
    } message]} {
        error "startup.txt: $message"
    }
    set settled [expr {$t0 + [dict get $result time]}]
    filter::emit startup_us [expr {1e6*[dict get $result time]}]
    filter::emit idd_ma [expr {1e3*[dict get $result current]}]
    filter::emit vddi_v [dict get $result final]
    filter::emit ready_us [expr {1e6*($rise - $t0)}]
    filter::emit ready_margin_us [expr {1e6*($rise - $settled)}]
}
