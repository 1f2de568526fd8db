source [file join [file dirname [info script]] common.tcl]
source [file join $scripts_dir logic.tcl]

# the summary of a bench's output

test logic-summary-1 {a count before the closing line} -body {
    logic::summary "checks = 120\nfailures = 3\ndone\n" failures
} -result 3

test logic-summary-2 {the count asked for, not another} -body {
    logic::summary "unknown_outputs = 0\nsamples = 9032\ndone\n" unknown_outputs
} -result 0

test logic-summary-3 {no summary line} -body {
    logic::summary "checks = 120\ndone\n" failures
} -returnCodes error -result {no failures line}

test logic-summary-4 {a run that stopped before its closing line} -body {
    logic::summary "failures = 0\n" failures
} -returnCodes error -result {the run did not finish}

test logic-summary-5 {a garbled count} -body {
    logic::summary "failures = x\ndone\n" failures
} -returnCodes error -result {failures is not a count: 'x'}

test logic-summary-6 {a count printed twice} -body {
    logic::summary "failures = 0\nfailures = 2\ndone\n" failures
} -returnCodes error -result {failures printed 2 times}

test logic-summary-7 {a negative count} -body {
    logic::summary "failures = -1\ndone\n" failures
} -returnCodes error -result {failures is not a count: '-1'}

# whole runs that must fail, each in a folder of its own

proc logic_run {rtl runs} {
    set saved [list $logic::rtl $logic::runs]
    set folder [file join $::scratch_dir logic[incr ::run_count]]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set logic::rtl $rtl
    set logic::runs $runs
    set code [catch {logic::main} message]
    lassign $saved logic::rtl logic::runs
    unset ::env(SIGNOFF_DIR)
    list $code [lindex [split $message :] 0]
}

test logic-run-1 {a compile error} -body {
    logic_run {tests/cases/logic/broken.sv} \
        {bench {tb/ctrl/tb_ctrl.sv tb_ctrl failures bench_failures}}
} -result {1 {iverilog failed (see *bench.compile.log)}} -match glob

test logic-run-2 {a bench that stops before its closing line} -body {
    logic_run {rtl/baregm_ctrl.sv} \
        {bench {tests/cases/logic/tb_silent.sv tb_silent failures bench_failures}}
} -result {1 {the run did not finish}}

test logic-run-3 {a bench that ends in an error} -body {
    logic_run {rtl/baregm_ctrl.sv} \
        {bench {tests/cases/logic/tb_fatal.sv tb_fatal failures bench_failures}}
} -result {1 {vvp failed (see *bench.log)}} -match glob

finish
