package require Tcl 8.6

# runs baregm_ctrl through the stock OpenROAD flow at $FLOW_HOME (flow/config.mk,
# outputs under build/flow), times its final layout at the slow and at the
# fast corner, one corner a session, and prints the routing violations and
# the worst setup and hold slack of each corner

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
}

proc flow::read_file {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# violations left by detailed routing: the last count in its log, which must
# agree with the entries of its DRC report
proc flow::route_violations {log_text report_text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} $log_text]
    if {[llength $counts] == 0} {
        error "no violation count in the route log"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} {
        error "violation count is not a count: '$count'"
    }
    set listed 0
    foreach line [split $report_text \n] {
        if {[string match "violation type:*" $line]} {
            incr listed
        } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs|bbox|congestion)} $line]} {
            error "unread line in the route DRC report: '$line'"
        }
    }
    scan $count %d count
    if {$listed != $count} {
        error "the route log counts $count violations, its report lists $listed"
    }
    return $count
}

# the sections of a report written by flow/sta.tcl, as a dict
proc flow::sections {text} {
    set result [dict create]
    set name {}
    foreach line [split $text \n] {
        if {[regexp {^section (\w+)$} $line -> next]} {
            if {[dict exists $result $next]} {
                error "section $next appears twice"
            }
            set name $next
            dict set result $name {}
        } elseif {$name ne ""} {
            dict append result $name "$line\n"
        } elseif {[regexp {^(corner|liberty) (\S+)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    foreach name {corner liberty setup hold worst electrical end} {
        if {![dict exists $result $name]} {
            error "no $name in the timing report"
        }
    }
    return $result
}

# the worst slack over the groups' worst paths of one section
proc flow::worst_path_slack {text} {
    set worst {}
    foreach line [split $text \n] {
        if {[regexp {slack \((MET|VIOLATED)\)} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]
                || ![string is double -strict $value]} {
                error "unread slack line: '[string trim $line]'"
            }
            if {($value < 0) != ($state eq "VIOLATED")} {
                error "slack $value marked $state"
            }
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
    }
    if {$worst eq ""} {
        error "no path in the section"
    }
    return $worst
}

# setup and hold slack (ns) from one corner's report, the worst path of every
# group, checked against the timer's own worst slack
proc flow::corner_slack {text corner} {
    set parts [sections $text]
    if {[dict get $parts corner] ne $corner} {
        error "report is of corner [dict get $parts corner], not $corner"
    }
    set result {}
    foreach {kind delay} {setup max hold min} {
        set worst [worst_path_slack [dict get $parts $kind]]
        set lines [regexp -all -inline -line "^worst slack $delay (\\S+)\$" [dict get $parts worst]]
        if {[llength $lines] != 2} {
            error "no single worst slack $delay line"
        }
        set timer [lindex $lines 1]
        if {![string is double -strict $timer]} {
            error "worst slack $delay is not a number: '$timer'"
        }
        if {abs($timer - $worst) > 1e-4} {
            error "worst $kind path $worst differs from the timer's worst slack $timer"
        }
        lappend result $kind $worst
    }
    set violators 0
    foreach line [split [dict get $parts electrical] \n] {
        if {[string match "*(VIOLATED)*" $line]} {
            incr violators
        }
    }
    lappend result electrical $violators
    return $result
}

proc flow::run {log args} {
    set code [catch {exec {*}$args >& $log} message]
    if {$code} {
        error "[lindex $args 0] failed, see $log: [lindex [split $message \n] end]"
    }
}

proc flow::make_variable {config work name} {
    set out [exec make -s -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work print-$name]
    if {![regexp -line "^$name: (.+)\$" $out -> value]} {
        error "make prints no $name"
    }
    return [string trim $value]
}

proc flow::main {} {
    variable root
    variable corners
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set config [file join $root flow config.mk]
    set work [file join $root build flow]
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set start [clock seconds]
    run [file join $work make.log] make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config \
        WORK_HOME=$work NUM_CORES=2
    set seconds [expr {[clock seconds] - $start}]

    set tail [file join sky130hd baregm_ctrl base]
    set results [file join $work results $tail]
    set reports [file join $work reports $tail]
    set violations [route_violations \
        [read_file [file join $work logs $tail 5_2_route.log]] \
        [read_file [file join $reports 5_route_drc.rpt]]]

    set figures [list route_violations $violations]
    foreach corner $corners {
        set libs [make_variable $config $work [string toupper $corner]_LIB_FILES]
        if {[llength $libs] != 1} {
            error "the $corner corner has [llength $libs] Liberty files"
        }
        set report [file join $reports sta_$corner.rpt]
        file delete $report
        set ::env(RESULTS) $results
        set ::env(LIB) [lindex $libs 0]
        set ::env(SDC) [file join $root flow constraint.sdc]
        set ::env(CORNER) $corner
        set ::env(REPORT) $report
        run [file join $work sta_$corner.log] openroad -exit -no_init -threads 1 \
            [file join $root flow sta.tcl]
        set slack [corner_slack [read_file $report] $corner]
        lappend figures setup_slack_${corner}_ns [format %.4f [dict get $slack setup]] \
            hold_slack_${corner}_ns [format %.4f [dict get $slack hold]] \
            electrical_violations_$corner [dict get $slack electrical]
    }
    puts "flow: $seconds s for the stock flow"
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
