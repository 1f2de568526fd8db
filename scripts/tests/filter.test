source [file join [file dirname [info script]] common.tcl]

test filter-1.1 {table columns by name} -body {
    set table [filter::read_table [case proto_4mhz.txt]]
    list [dict get $table names] [llength [filter::column $table gdb]] [lindex [filter::scale $table] 0]
} -result {{frequency gdb} 371 10000.0}

test filter-1.2 {missing file fails} -body {
    filter::read_table [case nothing.txt]
} -returnCodes error -result {nothing.txt: missing file}

test filter-1.3 {numbers in the header row fail} -body {
    set path [file join $scratch_dir headless.txt]
    file mkdir $scratch_dir
    set channel [open $path w]
    puts $channel " 1.0 2.0\n 2.0 3.0\n 3.0 4.0"
    close $channel
    filter::read_table $path
} -returnCodes error -result {headless.txt: no header row of vector names}

test filter-1.4 {repeated column name fails} -body {
    set path [file join $scratch_dir twice.txt]
    file mkdir $scratch_dir
    set channel [open $path w]
    puts $channel " frequency gdb gdb\n 1.0 2.0 2.0\n 2.0 3.0 3.0"
    close $channel
    filter::read_table $path
} -returnCodes error -result {twice.txt: column gdb appears twice}

test filter-1.5 {infinite value fails} -body {
    set path [file join $scratch_dir inf.txt]
    file mkdir $scratch_dir
    set channel [open $path w]
    puts $channel " frequency gdb\n 1.0 2.0\n 2.0 -inf\n 3.0 1.0"
    close $channel
    filter::read_table $path
} -returnCodes error -result {inf.txt: line 3: non-numeric value '-inf'}

# interpolation is exact on cubics
test filter-2.1 {local cubic reproduces a cubic on an uneven grid} -body {
    set xs {0.0 0.3 1.1 1.5 2.6 3.0}
    set ys [lmap x $xs {expr {2.0 - $x + 0.5*$x*$x - 0.25*$x**3}}]
    set x 1.9
    format %.12f [expr {[filter::interp $xs $ys $x] - (2.0 - $x + 0.5*$x*$x - 0.25*$x**3)}]
} -result 0.000000000000

test filter-2.2 {first downward crossing, not a later one} -body {
    set xs {0 1 2 3 4 5 6 7 8 9 10}
    set ys {5 4 3 2 1 2 3 4 3 2 1}
    format %.6f [filter::crossing_down $xs $ys 2.5]
} -result 2.500000

# samples alone reach 0.9975 and -0.9962
test filter-2.3 {extremes refine a sampled peak} -body {
    set xs {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend xs [expr {$k*0.1}]
    }
    set ys [lmap x $xs {expr {sin(3.0*$x)}}]
    lassign [filter::extremes $xs $ys 0.05 1.95] low high
    list [near $low -1.0 5e-4] [near $high 1.0 5e-4]
} -result {1 1}

test filter-3.1 {window over whole common periods after the settle time} -body {
    set time {0.0 1e-6 2e-6 3.5e-6}
    lmap t [filter::window $time 0.5e-6 {1e6 8e6}] {format %.3g $t}
} -result {5e-07 3.5e-06}

test filter-3.2 {fourier amplitude and phase of a sine on an uneven grid} -body {
    set time {}
    set values {}
    set t 0.0
    for {set k 0} {$t < 2e-6} {incr k} {
        lappend time $t
        lappend values [expr {0.3*cos(2*acos(-1)*2e6*$t - 0.5)}]
        set t [expr {$t + ($k % 3 ? 7e-9 : 13e-9)}]
    }
    set c [lindex [filter::fourier $time $values 0.0 1.5e-6 {2e6}] 0]
    list [format %.5f [cx::abs $c]] [format %.4f [cx::arg $c]]
} -result {0.30000 -0.5000}

test filter-4.1 {option from the command line over the environment over the default} -body {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_SETTLE) 3e-6
    set a [filter::options {} {settle 1e-6 f0 1e6}]
    set b [filter::options {-settle 2e-6} {settle 1e-6 f0 1e6}]
    unset env(SIGNOFF_SETTLE)
    array set env $saved
    list $a $b
} -result {{settle 3e-6 f0 1e6} {settle 2e-6 f0 1e6}}

test filter-4.2 {option without a value fails} -body {
    filter::options {-settle} {settle 1e-6}
} -returnCodes error -result {options come in pairs: -settle}

finish
