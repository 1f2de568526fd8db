# static timing of the flow's final layout at one corner with the project's
# constraints (openroad -exit sta.tcl); RESULTS, LIB, SDC, CORNER and REPORT
# come from the environment
foreach name {RESULTS LIB SDC CORNER REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORT)
set channel [open $report w]
puts $channel "corner $::env(CORNER)"
puts $channel "liberty [file tail $::env(LIB)]"
puts $channel "section setup"
close $channel
# the worst path of each group: setup, recovery and the bounded crossings
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4 >> $report
set channel [open $report a]
puts $channel "section hold"
close $channel
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4 >> $report
set channel [open $report a]
puts $channel "section worst"
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
set channel [open $report a]
puts $channel "section electrical"
close $channel
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
set channel [open $report a]
puts $channel "section end"
close $channel
