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

# the range ratio at the run's point and at the nominal point, never swapped
test drift-1.5 {ratio of a 4.2 MHz to a 2 MHz edge, nominal 2} -body {
    set r [post drift_post.tcl {drift_hi.txt proto_4p2mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt}]
    list [format %.3f [figure $r edge_ratio]] [format %.3f [figure $r edge_ratio_nominal]]
} -result {2.100 2.000}

test drift-1.6 {ratio of a 4 MHz to a 1.84 MHz edge, nominal 2.1} -body {
    set r [post drift_post.tcl {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4p2mhz.txt
        drift_lo.txt proto_1p84mhz.txt nominal_lo.txt proto_2mhz.txt}]
    list [format %.3f [figure $r edge_ratio]] [format %.3f [figure $r edge_ratio_nominal]]
} -result {2.174 2.100}

# the runs need not reach the stopband
test drift-1.7 {a run that ends at 30 MHz reads its edge} -body {
    set r [post drift_post.tcl {drift_hi.txt ac_to30m.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt}]
    format %.3f [figure $r edge_drift_pct]
} -result 0.000

test drift-2.3 {a run that starts above 10 kHz fails} -body {
    failure [post drift_post.tcl {drift_hi.txt proto_4mhz.txt nominal_hi.txt ac_from20k.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt}]
} -match glob -result {1 {} {*nominal_hi.txt: lowest frequency * is above 10000 Hz}}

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
