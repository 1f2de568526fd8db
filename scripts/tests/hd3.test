source [file join [file dirname [info script]] common.tcl]

proc hd3_figures {r} {
    lmap name {hd3_dbc hd2_dbc fund_mv} {format %.2f [figure $r $name]}
}

# synthetic output: 50 mV at 1 MHz with HD2, HD3 and HD5 on a jittered grid
test hd3-1.1 {HD3 at -50 dBc and HD2 at -60 dBc} -body {
    hd3_figures [post hd3_post.tcl {hd3.txt hd3_50.txt} -settle 1e-6]
} -result {-50.00 -60.00 50.00}

test hd3-1.2 {second and third harmonics swapped} -body {
    hd3_figures [post hd3_post.tcl {hd3.txt hd3_swap.txt} -settle 1e-6]
} -result {-60.00 -50.00 50.00}

test hd3-1.3 {settle time from the environment} -body {
    hd3_figures [post hd3_post.tcl {hd3.txt hd3_50.txt} -env {SIGNOFF_SETTLE 1e-6}]
} -result {-50.00 -60.00 50.00}

test hd3-1.4 {the start-up transient spoils a window that includes it} -body {
    set r [post hd3_post.tcl {hd3.txt hd3_50.txt} -settle 0]
    expr {abs([figure $r hd3_dbc] + 50.0) > 1.0}
} -result 1

test hd3-1.5 {a wrong fundamental fails} -body {
    failure [post hd3_post.tcl {hd3.txt hd3_50.txt} -settle 1e-6 -f0 0.5e6]
} -match glob -result {1 {} {*hd3.txt: the component at 0.5e6 Hz is not the largest*}}

# missing or garbled input
test hd3-2.1 {missing file fails} -body {
    failure [post hd3_post.tcl {} -settle 1e-6]
} -result {1 {} {hd3_post.tcl: hd3.txt: missing file}}

test hd3-2.2 {non-numeric value fails} -body {
    failure [post hd3_post.tcl {hd3.txt hd3_nan.txt} -settle 1e-6]
} -match glob -result {1 {} {*hd3.txt: line 152: non-numeric value '-nan'}}

test hd3-2.3 {record shorter than settle plus a period fails} -body {
    failure [post hd3_post.tcl {hd3.txt hd3_short.txt} -settle 1e-6]
} -match glob -result {1 {} {*hd3.txt: record ends at * before settle time*}}

test hd3-2.4 {time going backwards fails} -body {
    failure [post hd3_post.tcl {hd3.txt hd3_nonmono.txt} -settle 1e-6]
} -match glob -result {1 {} {*hd3.txt: time is not increasing*}}

test hd3-2.5 {no settle time fails} -body {
    failure [post hd3_post.tcl {hd3.txt hd3_50.txt}]
} -match glob -result {1 {} {*option -settle not given*}}

test hd3-2.6 {missing vd column fails} -body {
    failure [post hd3_post.tcl {hd3.txt startup_exp.txt} -settle 1e-6]
} -match glob -result {1 {} {*hd3.txt: no column vd*}}

test hd3-2.7 {non-numeric option fails} -body {
    failure [post hd3_post.tcl {hd3.txt hd3_50.txt} -settle 1us]
} -match glob -result {1 {} {*option -settle needs a number*}}

finish
