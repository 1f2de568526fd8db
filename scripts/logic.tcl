package require Tcl 8.6

# compiles and runs the control logic's bench and its reset test in Icarus,
# and prints bench_failures and reset_unknown_outputs

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rtl {rtl/baregm_ctrl.sv}
    variable runs {
        bench {tb/ctrl/tb_ctrl.sv tb_ctrl failures bench_failures}
        reset {tb/ctrl/tb_ctrl_reset.sv tb_ctrl_reset unknown_outputs reset_unknown_outputs}
    }
}

# the count printed as "key = N" in a finished run's output: exactly one such
# line, a whole number, and the closing "done"
proc logic::summary {text key} {
    set values {}
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp "^$key\\s*=\\s*(.*)\$" $line -> value]} {
            lappend values [string trim $value]
        } elseif {$line eq "done"} {
            set done 1
        }
    }
    if {[llength $values] == 0} {
        error "no $key line"
    }
    if {[llength $values] > 1} {
        error "$key printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "$key is not a count: '$value'"
    }
    if {!$done} {
        error "the run did not finish"
    }
    scan $value %d
}

# runs a command, returns its output; a non-zero exit is an error that
# carries the output
proc logic::run {log args} {
    set code [catch {exec {*}$args 2>@1} out]
    set channel [open $log w]
    puts $channel $out
    close $channel
    if {$code} {
        error "[lindex $args 0] failed (see $log): [lindex [split $out \n] end]"
    }
    return $out
}

proc logic::main {} {
    variable root
    variable rtl
    variable runs
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic]
    }
    file mkdir $work
    set sources [lmap file $rtl {file join $root $file}]
    set figures {}
    foreach {name spec} $runs {
        lassign $spec bench top key figure
        set vvp [file join $work $name.vvp]
        file delete $vvp
        run [file join $work $name.compile.log] iverilog -g2012 -Wall -o $vvp -s $top \
            {*}$sources [file join $root $bench]
        set out [run [file join $work $name.log] vvp -n $vvp]
        foreach line [split $out \n] {
            if {[string match FAIL* $line] || [string match UNKNOWN* $line]} {
                puts "$name: $line"
            }
        }
        lappend figures $figure [summary $out $key]
    }
    foreach {figure value} $figures {
        puts "$figure = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
