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

# ready crosses half of 1.8 V at 50.1 us, 49.1 us after t0, and the rail
# settles at 1 + 4 ln(100) = 19.42 us (19.422 us read on the grid)
test startup-1.4 {ready time and its margin over the rail's settling} -body {
    set r [post startup_post.tcl {startup.txt startup_exp.txt}]
    list [format %.3f [figure $r ready_us]] [format %.3f [figure $r ready_margin_us]]
} -result {49.100 30.678}

# ready up at 10.1 us, before the rail settles at 19.422 us: the margin is negative
test startup-1.5 {ready before the rail settles gives a negative margin} -body {
    set r [post startup_post.tcl {startup.txt startup_early.txt}]
    list [format %.3f [figure $r ready_us]] [format %.3f [figure $r ready_margin_us]]
} -result {9.100 -9.322}

test startup-1.6 {a late rail dip moves the margin, not the ready time} -body {
    set r [post startup_post.tcl {startup.txt startup_glitch.txt}]
    list [format %.3f [figure $r ready_us]] [format %.3f [figure $r ready_margin_us]]
} -result {49.100 9.183}

# a supply and a pin a few uV below ground before the ramp, as ngspice gives
# them, are no logic levels
test startup-1.7 {no level is judged below half a volt of supply} -body {
    set r [post startup_post.tcl {startup.txt startup_offset.txt}]
    list [format %.3f [figure $r ready_us]] [format %.3f [figure $r ready_margin_us]]
} -result {49.100 30.678}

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

test startup-2.6 {ready that never rises fails} -body {
    failure [post startup_post.tcl {startup.txt startup_noready.txt}]
} -match glob -result {1 {} {*startup.txt: ready never rises*}}

test startup-2.7 {ready that falls again fails} -body {
    failure [post startup_post.tcl {startup.txt startup_drop.txt}]
} -match glob -result {1 {} {*startup.txt: ready falls again at * after rising at *}}

test startup-2.8 {ready high from the start fails} -body {
    failure [post startup_post.tcl {startup.txt startup_highfirst.txt}]
} -match glob -result {1 {} {*startup.txt: ready is high at the start of the record*}}

test startup-2.9 {missing ready column fails} -body {
    failure [post startup_post.tcl {startup.txt burst_exp.txt}]
} -match glob -result {1 {} {*startup.txt: no column *}}

test startup-2.5 {non-numeric value fails} -body {
    failure [post startup_post.tcl {startup.txt hd3_nan.txt}]
} -match glob -result {1 {} {*non-numeric value '-nan'}}

finish
