source [file join [file dirname [info script]] filter.tcl]

# drift_RANGE.txt at the run's supply and temperature and nominal_RANGE.txt at
# 1.8 V and 27 C of the same process, for the ranges hi, lo and vlo
filter::main {
    filter::options $argv {}
    set drift {}
    foreach range {hi lo vlo} {
        foreach kind {drift nominal} {
            set name ${kind}_$range.txt
            if {[catch {filter::edge {*}[filter::read_gain [filter::input $name]]} figures]} {
                error "$name: $figures"
            }
            set ${kind}_fp [dict get $figures fp]
        }
        set edge($range) $drift_fp
        set nominal($range) $nominal_fp
        dict set drift $range [expr {100.0*($edge($range) - $nominal($range))/$nominal($range)}]
    }

    # the ratios of neighbouring ranges at this supply and temperature, and at
    # 1.8 V and 27 C
    filter::emit edge_ratio [expr {$edge(hi)/$edge(lo)}]
    filter::emit edge_ratio_nominal [expr {$nominal(hi)/$nominal(lo)}]
    filter::emit edge_ratio_vlo [expr {$edge(lo)/$edge(vlo)}]
    filter::emit edge_ratio_vlo_nominal [expr {$nominal(lo)/$nominal(vlo)}]
    set worst 0.0
    dict for {range value} $drift {
        filter::emit edge_drift_${range}_pct $value
        set worst [expr {max($worst, abs($value))}]
    }
    filter::emit edge_drift_pct $worst
}
