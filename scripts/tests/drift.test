source [file join [file dirname [info script]] common.tcl]

test drift-1.1 {no drift reads zero} -body {
    set r [post drift_post.tcl {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt}]
    format %.3f [figure $r edge_drift_pct]
} -result 0.000

# the worst of the two ranges, each way round, and its sign
test drift-1.2 {4 MHz range 5% high, 2 MHz range still} -body {
    set r [post drift_post.tcl {drift_hi.txt proto_4p2mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt}]
    list [format %.2f [figure $r edge_drift_hi_pct]] [format %.2f [figure $r edge_drift_pct]]
} -result {5.00 5.00}

test drift-1.3 {2 MHz range 8% low, 4 MHz range 5% high} -body {
    set r [post drift_post.tcl {drift_hi.txt proto_4p2mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_1p84mhz.txt nominal_lo.txt proto_2mhz.txt}]
    list [format %.2f [figure $r edge_drift_lo_pct]] [format %.2f [figure $r edge_drift_pct]]
} -result {-8.00 8.00}

test drift-1.4 {nominal above the run reads a negative drift} -body {
    set r [post drift_post.tcl {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4p2mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt}]
    format %.2f [figure $r edge_drift_hi_pct]
} -result -4.76

# missing or garbled input
test drift-2.1 {missing nominal file fails} -body {
    failure [post drift_post.tcl {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt}]
} -match glob -result {1 {} {*nominal_lo.txt: missing file}}

test drift-2.2 {garbled file fails} -body {
    failure [post drift_post.tcl {drift_hi.txt ac_nan.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt}]
} -match glob -result {1 {} {*drift_hi.txt*}}

finish
