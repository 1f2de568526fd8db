set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

# known misses: a test name and its reason on each line
set misses {}
set path [file join $here known_misses.txt]
if {![file isfile $path]} {
    puts "known_misses.txt is missing"
    puts "0 passed, 1 failed"
    exit 1
}
set channel [open $path r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set name [lindex [split $line] 0]
    set reason [string trim [string range $line [string length $name] end]]
    dict set misses $name $reason
}
close $channel

set passed 0
set failed 0
set seen {}
foreach file [lsort [glob -directory $here *.test]] {
    set tail [file tail $file]
    catch {exec $tclsh $file -verbose {pass body error} 2>@1} output
    set pass_names {}
    set fail_names {}
    set summary {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend pass_names $name
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend fail_names $name
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total p s f]} {
            set summary [list $total $p $s $f]
        }
    }
    if {$summary eq "" || [lindex $summary 1] != [llength $pass_names]
        || [lindex $summary 3] != [llength $fail_names] || [lindex $summary 2] != 0} {
        puts "$tail did not run cleanly:"
        puts $output
        incr failed
        continue
    }

    foreach name [concat $pass_names $fail_names] {
        if {[dict exists $seen $name]} {
            puts "$tail: test name $name is used twice"
            incr failed
        }
        dict set seen $name $tail
    }
    foreach name $pass_names {
        if {[dict exists $misses $name]} {
            puts "listed miss passed, remove it from known_misses.txt: $name"
            incr failed
        } else {
            incr passed
        }
    }
    if {[llength $fail_names]} {
        set listed_only 1
        foreach name $fail_names {
            if {[dict exists $misses $name]} {
                puts "listed miss: $name ([dict get $misses $name])"
            } else {
                set listed_only 0
                incr failed
            }
        }
        if {!$listed_only} {
            puts $output
        }
    }
    puts "$tail: [llength $pass_names] passed, [llength $fail_names] failed"
}

dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        puts "listed miss not found among the tests: $name"
        incr failed
    }
}
if {$passed == 0 && $failed == 0} {
    puts "no test ran"
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
