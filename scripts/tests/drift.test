source [file join [file dirname [info script]] common.tcl]

set vlo [scaled proto_2mhz.txt 0.5]
set vlo_high [scaled proto_2mhz.txt 0.53]
set vlo_low [scaled proto_2mhz.txt 0.49]

test drift-1.1 {no drift reads zero} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo nominal_vlo.txt $vlo}]]
    format %.3f [figure $r edge_drift_pct]
} -result 0.000

# the worst of the two ranges, each way round, and its sign
test drift-1.2 {4 MHz range 5% high, 2 MHz range still} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt proto_4p2mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo nominal_vlo.txt $vlo}]]
    list [format %.2f [figure $r edge_drift_hi_pct]] [format %.2f [figure $r edge_drift_pct]]
} -result {5.00 5.00}

test drift-1.3 {2 MHz range 8% low, 4 MHz range 5% high} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt proto_4p2mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_1p84mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo nominal_vlo.txt $vlo}]]
    list [format %.2f [figure $r edge_drift_lo_pct]] [format %.2f [figure $r edge_drift_pct]]
} -result {-8.00 8.00}

test drift-1.4 {nominal above the run reads a negative drift} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4p2mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo nominal_vlo.txt $vlo}]]
    format %.2f [figure $r edge_drift_hi_pct]
} -result -4.76

# the range ratio at the run's point and at the nominal point, never swapped
test drift-1.5 {ratio of a 4.2 MHz to a 2 MHz edge, nominal 2} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt proto_4p2mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo nominal_vlo.txt $vlo}]]
    list [format %.3f [figure $r edge_ratio]] [format %.3f [figure $r edge_ratio_nominal]]
} -result {2.100 2.000}

test drift-1.6 {ratio of a 4 MHz to a 1.84 MHz edge, nominal 2.1} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4p2mhz.txt
        drift_lo.txt proto_1p84mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo nominal_vlo.txt $vlo}]]
    list [format %.3f [figure $r edge_ratio]] [format %.3f [figure $r edge_ratio_nominal]]
} -result {2.174 2.100}

# the runs need not reach the stopband
test drift-1.7 {a run that ends at 30 MHz reads its edge} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt ac_to30m.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo nominal_vlo.txt $vlo}]]
    format %.3f [figure $r edge_drift_pct]
} -result 0.000

test drift-2.3 {a run that starts above 10 kHz fails} -body {
    failure [post drift_post.tcl [subst {drift_hi.txt proto_4mhz.txt nominal_hi.txt ac_from20k.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo nominal_vlo.txt $vlo}]]
} -match glob -result {1 {} {*nominal_hi.txt: lowest frequency * is above 10000 Hz}}

# the 1 MHz range: its drift, the worst of three each way round, and the
# ratio of the 2 MHz range's edge to its own
test drift-3.1 {1 MHz range 6% high, the others still} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo_high nominal_vlo.txt $vlo}]]
    list [format %.2f [figure $r edge_drift_vlo_pct]] [format %.2f [figure $r edge_drift_pct]]
} -result {6.00 6.00}

test drift-3.2 {1 MHz range 2% low, 4 MHz range 5% high} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt proto_4p2mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo_low nominal_vlo.txt $vlo}]]
    list [format %.2f [figure $r edge_drift_vlo_pct]] [format %.2f [figure $r edge_drift_pct]]
} -result {-2.00 5.00}

test drift-3.3 {ratio of a 2 MHz to a 0.98 MHz edge, nominal 2} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo_low nominal_vlo.txt $vlo}]]
    list [format %.4f [figure $r edge_ratio_vlo]] [format %.4f [figure $r edge_ratio_vlo_nominal]] \
        [format %.3f [figure $r edge_ratio]]
} -result {2.0408 2.0000 2.000}

test drift-3.4 {ratio of a 1.84 MHz to a 1 MHz edge, nominal 2 over 1.06} -body {
    set r [post drift_post.tcl [subst {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_1p84mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo nominal_vlo.txt $vlo_high}]]
    list [format %.3f [figure $r edge_ratio_vlo]] [format %.3f [figure $r edge_ratio_vlo_nominal]]
} -result {1.840 1.887}

test drift-3.5 {missing 1 MHz run fails} -body {
    failure [post drift_post.tcl {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt nominal_vlo.txt proto_2mhz.txt}]
} -match glob -result {1 {} {*drift_vlo.txt: missing file}}

# missing or garbled input
test drift-2.1 {missing nominal file fails} -body {
    failure [post drift_post.tcl {drift_hi.txt proto_4mhz.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt}]
} -match glob -result {1 {} {*nominal_lo.txt: missing file}}

test drift-2.2 {garbled file fails} -body {
    failure [post drift_post.tcl [subst {drift_hi.txt ac_nan.txt nominal_hi.txt proto_4mhz.txt
        drift_lo.txt proto_2mhz.txt nominal_lo.txt proto_2mhz.txt
        drift_vlo.txt $vlo nominal_vlo.txt $vlo}]]
} -match glob -result {1 {} {*drift_hi.txt*}}

finish
