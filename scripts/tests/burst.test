source [file join [file dirname [info script]] common.tcl]

proc burst_figures {r} {
    list [format %.1f [figure $r vddi_step_mv]] [format %.1f [figure $r vddi_shift_mv]] \
        [format %.1f [figure $r vddi_settle_us]]
}

# 10 mV exp(-(t - 5 us)/2 us) after the burst at 5 us: the 1 us mean peaks at
# 10 (2/1)(1 - exp(-0.5)) = 7.87 mV and falls under 1 mV after 2 ln(7.87) + 1 =
# 5.13 us; the 2 mV ripple at 2 MHz drops out of the mean
test burst-1.1 {rise and decay} -body {
    burst_figures [post burst_post.tcl {burst.txt burst_exp.txt}]
} -result {7.8 0.0 5.1}

test burst-1.2 {dip and recovery} -body {
    burst_figures [post burst_post.tcl {burst.txt burst_dip.txt}]
} -result {7.8 0.0 5.1}

# 6 mV and 9 mV triangles, 2 us each side, in both orders: the larger one's
# mean is 9 (1 - 1/8) = 7.9 mV whichever comes first and whatever its sign
test burst-1.3 {larger excursion second} -body {
    lrange [burst_figures [post burst_post.tcl {burst.txt burst_bumps_up.txt}]] 0 1
} -result {7.9 0.0}

test burst-1.4 {larger excursion first} -body {
    lrange [burst_figures [post burst_post.tcl {burst.txt burst_bumps_dn.txt}]] 0 1
} -result {7.9 0.0}

# a lasting 5 mV rise: mean 5 - 10 (exp(0.5) - 1) exp(-x/2 us) is within 1 mV
# after x = 2 ln(6.49) = 3.74 us
test burst-1.5 {lasting shift} -body {
    burst_figures [post burst_post.tcl {burst.txt burst_shift.txt}]
} -result {5.0 5.0 3.7}

# with the burst placed at 9 us, the rail before it is the mean over 8 to 9 us,
# 20 (exp(-1.5) - exp(-2)) = 1.76 mV, and it falls to 0 after
test burst-1.6 {burst start given} -body {
    lrange [burst_figures [post burst_post.tcl {burst.txt burst_exp.txt} -t0 9e-6]] 0 1
} -result {1.8 -1.8}

# missing or garbled input
test burst-2.1 {rail still moving at the end fails} -body {
    failure [post burst_post.tcl {burst.txt burst_never.txt}]
} -match glob -result {1 {} {*burst.txt: rail still moves*}}

test burst-2.2 {record ending soon after the burst fails} -body {
    failure [post burst_post.tcl {burst.txt burst_short.txt}]
} -match glob -result {1 {} {*burst.txt: record ends at * too short*}}

test burst-2.3 {missing file fails} -body {
    failure [post burst_post.tcl {}]
} -result {1 {} {burst_post.tcl: burst.txt: missing file}}

test burst-2.4 {missing vddi column fails} -body {
    failure [post burst_post.tcl {burst.txt noise_flat.txt}]
} -match glob -result {1 {} {*no column vddi*}}

test burst-2.5 {non-numeric value fails} -body {
    failure [post burst_post.tcl {burst.txt hd3_nan.txt}]
} -match glob -result {1 {} {*non-numeric value '-nan'}}

finish
