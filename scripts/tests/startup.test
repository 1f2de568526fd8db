source [file join [file dirname [info script]] common.tcl]

proc startup_figures {r} {
    list [format %.3f [figure $r startup_us]] [format %.4f [figure $r idd_ma]]
}

# rail 1.2 (1 - exp(-(t - 1 us)/4 us)) is within 1% after 4 us ln(100)
test startup-1.1 {exponential rise} -body {
    startup_figures [post startup_post.tcl {startup.txt startup_exp.txt}]
} -result {18.422 0.4500}

# a 6% dip centred on 40.5 us, 0.5 us each side, leaves the band until
# 40.5 + 0.5 (1 - (0.012 - 0.00006)/0.072) us
test startup-1.2 {late dip counts} -body {
    startup_figures [post startup_post.tcl {startup.txt startup_glitch.txt}]
} -result {39.917 0.4500}

test startup-1.3 {ramp start given} -body {
    startup_figures [post startup_post.tcl {startup.txt startup_exp.txt} -t0 2e-6]
} -result {17.422 0.4500}

# missing or garbled input
test startup-2.1 {rail still rising at the end fails} -body {
    failure [post startup_post.tcl {startup.txt startup_never.txt}]
} -match glob -result {1 {} {*startup.txt: rail never settles*}}

test startup-2.2 {missing idd column fails} -body {
    failure [post startup_post.tcl {startup.txt startup_noidd.txt}]
} -match glob -result {1 {} {*startup.txt: no column idd*}}

test startup-2.3 {missing file fails} -body {
    failure [post startup_post.tcl {}]
} -result {1 {} {startup_post.tcl: startup.txt: missing file}}

test startup-2.4 {ramp start after the record fails} -body {
    failure [post startup_post.tcl {startup.txt startup_exp.txt} -t0 1e-3]
} -match glob -result {1 {} {*startup.txt: record ends at * too short*}}

test startup-2.5 {non-numeric value fails} -body {
    failure [post startup_post.tcl {startup.txt hd3_nan.txt}]
} -match glob -result {1 {} {*non-numeric value '-nan'}}

finish
