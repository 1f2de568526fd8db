source [file join [file dirname [info script]] filter.tcl]

# gain at the input common mode (_0) and 100 mV above (_p) and below (_m), in
# the ranges hi, lo and vlo
filter::main {
    filter::options $argv {}
    set figures {}
    foreach range {hi lo vlo} {
        set reference [filter::read_gain [filter::input cm_${range}_0.txt]]
        if {[catch {filter::edge {*}$reference} edge]} {
            error "cm_${range}_0.txt: $edge"
        }
        set worst 0.0
        foreach step {p m} {
            set name cm_${range}_$step.txt
            set run [filter::read_gain [filter::input $name]]
            if {[catch {filter::gain_change $reference $run [dict get $edge fp]} change]} {
                error "$name: $change"
            }
            set worst [expr {max($worst, $change)}]
        }
        dict set figures $range $worst
    }
    set worst 0.0
    dict for {range change} $figures {
        filter::emit cm_gain_change_${range}_db $change
        set worst [expr {max($worst, $change)}]
    }
    filter::emit cm_gain_change_db $worst
}
