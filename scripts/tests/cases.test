source [file join [file dirname [info script]] common.tcl]

test cases-1.1 {committed case files are what the generator writes} -body {
    set fresh [file join $scratch_dir cases]
    exec [info nameofexecutable] [file join $scripts_dir make_cases.tcl] -out $fresh
    set committed [lsort [lsearch -all -inline -not [glob -types f -tails -directory $cases_dir *] README.md]]
    set made [lsort [glob -tails -directory $fresh *]]
    set differ {}
    foreach name $made {
        set a [open [file join $fresh $name] rb]
        set b [open [file join $cases_dir $name] rb]
        if {![file exists [file join $cases_dir $name]] || [read $a] ne [read $b]} {
            lappend differ $name
        }
        close $a
        close $b
    }
    list [expr {$committed eq $made}] $differ
} -result {1 {}}

finish
