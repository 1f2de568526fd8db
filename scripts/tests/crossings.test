source [file join [file dirname [info script]] common.tcl]
source [file join $scripts_dir crossings.tcl]

set log {ac ss_85: edge_hi_mhz=3.9, ripple_hi_db=0.41
ac ff_m40: edge_hi_mhz=4.1, ripple_hi_db=0.62
row edge_hi, met on the schematic: 3.9 MHz (at least 3.8, at most 4.2) at ss_85
row ripple_hi, missed on the schematic: 1.2 dB (at most 1) at ff_m40
Not a sign-off.}

# figures keep their corner and order; rows keep their verdicts
test crossings-1.1 {figures by corner} -body {
    lassign [crossings::parse $log] figures rows
    list [lmap entry $figures {lindex $entry 1}] [dict get [lindex [lindex $figures 1] 2] ripple_hi_db]
} -result {{ss_85 ff_m40} 0.62}

test crossings-1.2 {missed rows stay in} -body {
    lassign [crossings::parse $log] figures rows
    lmap row $rows {regexp -inline {met|missed} $row}
} -result {met missed}

test crossings-1.3 {mismatch line and a table} -body {
    lassign [crossings::parse "cm ss_cold_phigh mismatch: cm_step_db=0.1..0.3(sigma 0.05)"] figures
    crossings::table $figures
} -result "| corner | cm_step_db |\n|---|---|\n| ss_cold_phigh (mismatch) | 0.1..0.3(sigma 0.05) |"

# a log with no figures, or a garbled figure, fails
test crossings-2.1 {no figures fails} -body {
    crossings::parse "Error: deck failed"
} -returnCodes error -result {no figures}

test crossings-2.2 {garbled figure fails} -body {
    crossings::parse "ac tt: edge_hi_mhz 3.9"
} -returnCodes error -match glob -result {unparsed figure*}

finish
