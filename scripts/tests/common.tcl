package require tcltest 2
namespace import -force tcltest::*
tcltest::configure {*}$argv

set tests_dir [file dirname [file normalize [info script]]]
set scripts_dir [file dirname $tests_dir]
set cases_dir [file join [file dirname $scripts_dir] tests cases]
set scratch_dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    baregm-tests-[pid]-[file rootname [file tail [info script]]]]
set run_count 0

source [file join $scripts_dir filter.tcl]

proc case {name} {
    file join $::cases_dir $name
}

# runs a post script in a fresh folder that holds case files under the names
# the script reads ({name_read case_file ...}); returns a dict of code, out,
# err and figures
proc post {script files args} {
    set folder [file join $::scratch_dir run[incr ::run_count]]
    file mkdir $folder
    foreach {target source} $files {
        file copy [case $source] [file join $folder $target]
    }
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set environment {}
    if {[llength $args] && [lindex $args 0] eq "-env"} {
        set environment [lindex $args 1]
        set args [lrange $args 2 end]
    }
    foreach {name value} $environment {
        set ::env($name) $value
    }
    set ::env(SIGNOFF_DIR) $folder
    set errors [file join $folder stderr.txt]
    set code [catch {
        exec [info nameofexecutable] [file join $::scripts_dir $script] {*}$args 2> $errors
    } out options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
            set out [dict get $options -errorinfo]
        }
    }
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved

    set channel [open $errors r]
    set err [string trim [read $channel]]
    close $channel
    set figures {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict create code $code out $out err $err figures $figures
}

# a case with its scale column (frequency or time) multiplied by factor, for
# the 1 MHz range: the 2 MHz prototype at half its frequencies has its edge at
# exactly 1 MHz, and a two-tone record at four times its time holds tones at a
# quarter of their frequencies
proc scaled {name factor} {
    file mkdir $::scratch_dir
    set target [file join $::scratch_dir [file rootname $name]_x$factor.txt]
    set in [open [case $name] r]
    set out [open $target w]
    puts $out [gets $in]
    while {[gets $in line] >= 0} {
        set values [lassign $line scale]
        puts $out [join [concat [format %.8e [expr {$scale * $factor}]] $values] " "]
    }
    close $in
    close $out
    return $target
}
# a scratch file holding text
proc text_case {name text} {
    file mkdir $::scratch_dir
    set target [file join $::scratch_dir $name]
    set out [open $target w]
    puts $out $text
    close $out
    return $target
}

proc figure {result name} {
    dict get $result figures $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# exit code, and the first line of stderr
proc failure {result} {
    list [dict get $result code] [dict get $result figures] [lindex [split [dict get $result err] \n] 0]
}

proc finish {} {
    file delete -force $::scratch_dir
    tcltest::cleanupTests
}
