source [file join [file dirname [info script]] common.tcl]
source [file join $scripts_dir flow.tcl]

proc flow_case {name} {
    flow::read_file [case [file join flow $name]]
}

proc edited {name from to} {
    string map [list $from $to] [flow_case $name]
}

# route violations

test flow-route-1 {the last count of the route log, with an empty report} -body {
    flow::route_violations [flow_case route_clean.log] [flow_case route_clean.rpt]
} -result 0

test flow-route-2 {three left, listed in the report} -body {
    flow::route_violations [flow_case route_dirty.log] [flow_case route_dirty.rpt]
} -result 3

test flow-route-3 {a log that counts none against a report that lists three} -body {
    flow::route_violations [flow_case route_clean.log] [flow_case route_dirty.rpt]
} -returnCodes error -result {the route log counts 0 violations, its report lists 3}

test flow-route-4 {a garbled count} -body {
    flow::route_violations [flow_case route_garbled.log] [flow_case route_dirty.rpt]
} -returnCodes error -result {violation count is not a count: 'three'}

test flow-route-5 {a log that stops before any count} -body {
    flow::route_violations [flow_case route_unfinished.log] [flow_case route_clean.rpt]
} -returnCodes error -result {no violation count in the route log}

test flow-route-6 {an unread line in the report} -body {
    flow::route_violations [flow_case route_dirty.log] \
        "[flow_case route_dirty.rpt]total 3\n"
} -returnCodes error -result {unread line in the route DRC report: 'total 3'}

test flow-route-7 {a missing report} -body {
    flow::read_file [case [file join flow route_absent.rpt]]
} -returnCodes error -match glob -result {missing report *route_absent.rpt}

# slack of one corner: the worst group's path, in either order

test flow-slack-1 {worst setup in the second group, worst hold in the last} -body {
    flow::corner_slack [flow_case sta_order_a.rpt] slow
} -result {setup 8.0676 hold 0.6302 electrical 0}

test flow-slack-2 {worst setup in the first group, worst hold in the first} -body {
    flow::corner_slack [flow_case sta_order_b.rpt] slow
} -result {setup 8.0676 hold 0.6302 electrical 0}

test flow-slack-3 {worst setup in the last group, at the fast corner} -body {
    flow::corner_slack [flow_case sta_order_c.rpt] fast
} -result {setup 9.4904 hold 0.1606 electrical 0}

test flow-slack-4 {violated setup and hold keep their sign} -body {
    flow::corner_slack [flow_case sta_violated.rpt] fast
} -result {setup -0.2500 hold -0.0400 electrical 0}

test flow-slack-5 {electrical violators are counted} -body {
    flow::corner_slack [edited sta_order_a.rpt "section electrical\n" \
        "section electrical\nmax slew\nnet5   1.5000   1.9000   -0.4000 (VIOLATED)\n"] slow
} -result {setup 8.0676 hold 0.6302 electrical 1}

# inputs that must fail

test flow-slack-6 {a report of the other corner} -body {
    flow::corner_slack [flow_case sta_order_c.rpt] slow
} -returnCodes error -result {report is of corner fast, not slow}

test flow-slack-7 {a garbled slack} -body {
    flow::corner_slack [edited sta_order_a.rpt "8.0676   slack" "8.O676   slack"] slow
} -returnCodes error -result {unread slack line: '8.O676   slack (MET)'}

test flow-slack-8 {a negative slack marked met} -body {
    flow::corner_slack [edited sta_violated.rpt "slack (VIOLATED)" "slack (MET)"] fast
} -returnCodes error -result {slack -0.2500 marked MET}

test flow-slack-9 {a timer's worst slack that no listed path has} -body {
    flow::corner_slack [edited sta_order_a.rpt "worst slack max 8.0676" "worst slack max 7.5000"] slow
} -returnCodes error -result {worst setup path 8.0676 differs from the timer's worst slack 7.5000}

test flow-slack-10 {a report cut before its end} -body {
    flow::corner_slack [edited sta_order_a.rpt "section end\n" ""] slow
} -returnCodes error -result {no end in the timing report}

test flow-slack-11 {no hold paths} -body {
    set text [flow_case sta_order_a.rpt]
    set cut [string first "section hold" $text]
    set rest [string first "section worst" $text]
    flow::corner_slack "[string range $text 0 [expr {$cut + 12}]][string range $text $rest end]" slow
} -returnCodes error -result {no path in the section}

test flow-slack-12 {a missing worst slack line} -body {
    flow::corner_slack [edited sta_order_a.rpt "worst slack min 0.6302\n" ""] slow
} -returnCodes error -result {no single worst slack min line}

test flow-slack-13 {an empty report} -body {
    flow::corner_slack "" slow
} -returnCodes error -result {no corner in the timing report}

finish
