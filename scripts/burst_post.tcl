source [file join [file dirname [info script]] filter.tcl]

# burst.txt: time and vddi; the input burst starts at t0, and period is its
# signal's period; band is the settling band of the period-averaged rail
filter::main {
    set options [filter::options $argv {t0 5e-6 period 1e-6 band 1e-3}]
    lassign [filter::read_time [filter::input burst.txt] {vddi}] time vddi
    if {[catch {filter::burst $time $vddi [dict get $options t0] \
            [dict get $options period] [dict get $options band]} result]} {
        error "burst.txt: $result"
    }
    filter::emit vddi_step_mv [expr {1e3*abs([dict get $result step])}]
    filter::emit vddi_shift_mv [expr {1e3*[dict get $result shift]}]
    filter::emit vddi_settle_us [expr {1e6*[dict get $result settle]}]
}
