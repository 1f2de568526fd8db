# spread of the passband edge over the mismatch samples of one ac run
#
#   tclsh scripts/spread.tcl DIR CORNER SAMPLES
#
# DIR is the ac bench's folder of a `signoff sim ... ac --corner CORNER
# --samples SAMPLES` run (build/signoff/baregm.sim.ac/spec/ac). Each sample
# folder CORNER_sample_K holds post.log, the figures that scripts/ac_post.tcl
# printed from that run. For edge_hi_mhz, edge_lo_mhz and edge_vlo_mhz the
# script prints the mean, one sigma (sample standard deviation over the mean,
# in %) and the extremes. Every sample from 1 to SAMPLES must be there with
# all three figures as plain numbers; anything else is an error (exit 1),
# never a partial answer.

source [file join [file dirname [info script]] filter.tcl]

namespace eval spread {
    variable figures {edge_hi_mhz edge_lo_mhz edge_vlo_mhz}
}

# figures of one sample's post.log, as a dict; each name once, each value a number
proc spread::read_log {path} {
    if {![file isfile $path]} {
        error "[spread::short $path]: missing file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {[lsearch -exact $spread::figures $name] < 0} {
            continue
        }
        if {[dict exists $result $name]} {
            error "[spread::short $path]: $name given twice"
        }
        if {![filter::is_number $value]} {
            error "[spread::short $path]: $name is not a number: '$value'"
        }
        dict set result $name $value
    }
    foreach name $spread::figures {
        if {![dict exists $result $name]} {
            error "[spread::short $path]: no $name"
        }
    }
    return $result
}

proc spread::short {path} {
    file join {*}[lrange [file split $path] end-1 end]
}

# mean, sigma in % of the mean, min and max of a list of two or more numbers
proc spread::stats {values} {
    set n [llength $values]
    if {$n < 2} {
        error "a spread needs two samples or more, got $n"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum/$n}]
    if {$mean <= 0} {
        error "mean edge is not positive: $mean"
    }
    set squares 0.0
    foreach v $values {
        set squares [expr {$squares + ($v - $mean)**2}]
    }
    set sigma [expr {sqrt($squares/($n - 1))}]
    list $mean [expr {100.0*$sigma/$mean}] \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc spread::main {dir corner samples} {
    if {![string is integer -strict $samples] || $samples < 2} {
        error "SAMPLES must be an integer of 2 or more, got '$samples'"
    }
    if {![regexp {^\w+$} $corner]} {
        error "bad corner name '$corner'"
    }
    if {![file isdirectory $dir]} {
        error "$dir: no such folder"
    }
    # the run must hold exactly samples 1..SAMPLES at this corner
    set found [glob -nocomplain -types d -directory $dir ${corner}_sample_*]
    if {[llength $found] != $samples} {
        error "$dir: [llength $found] sample folders at $corner, expected $samples"
    }
    set values {}
    for {set k 1} {$k <= $samples} {incr k} {
        set log [file join $dir ${corner}_sample_$k post.log]
        set figures [spread::read_log $log]
        foreach name $spread::figures {
            dict lappend values $name [dict get $figures $name]
        }
    }
    puts "ac $corner, $samples mismatch samples, drawn core extracted, the rest on its schematic"
    foreach name $spread::figures {
        lassign [spread::stats [dict get $values $name]] mean sigma lo hi
        puts [format "%s: mean %.4f MHz, sigma %.2f %%, min %.4f, max %.4f" \
            $name $mean $sigma $lo $hi]
        filter::emit ${name}_mean $mean
        filter::emit ${name}_sigma_pct $sigma
        filter::emit ${name}_min $lo
        filter::emit ${name}_max $hi
    }
}

filter::main {
    if {[llength $argv] != 3} {
        error "usage: tclsh scripts/spread.tcl DIR CORNER SAMPLES"
    }
    spread::main {*}$argv
}
