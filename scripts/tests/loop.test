source [file join [file dirname [info script]] common.tcl]

proc loop_figures {r} {
    list [format %.2f [figure $r phase_margin_deg]] [format %.2f [figure $r gain_margin_db]]
}

# the probe data come from a loop solved as a circuit: a Thevenin driver
# -H v(x) behind 1 mS into a 1 mS load, with 0.2 mS bridging the break, so
# T = H/2; the probe's T must equal it wherever |T| is above 1e-3, since
# nine-digit data hold T/(1 + T) to about 1e-8
test loop-1.1 {two-injection formula gives the loop's own T} -body {
    set table [filter::read_table [case loop_3pole.txt]]
    set worst 0.0
    foreach f [filter::scale $table] vr [filter::column $table vv_re] vi [filter::column $table vv_im] \
        ir [filter::column $table ii_re] ii [filter::column $table ii_im] {
        set t [filter::loop_gain [list $vr $vi] [list $ir $ii]]
        set expected [cx::div {4.0 0.0} [cx::mul [cx::mul {1.0 0.0} [list 1.0 [expr {$f/1e5}]]] \
            [cx::mul [list 1.0 [expr {$f/1e5}]] [list 1.0 [expr {$f/1e5}]]]]]
        if {[cx::abs $expected] > 1e-3} {
            set error [expr {[cx::abs [cx::sub $t $expected]]/[cx::abs $expected]}]
            set worst [expr {max($worst, $error)}]
        }
    }
    expr {$worst < 1e-6}
} -result 1

# T = 100/(1 + s/1k): PM = 180 - atan(sqrt(100^2 - 1)) = 90.573 deg; no
# -180 deg, so the gain margin is -20 log10 |T(1 GHz)| = 80 dB
test loop-1.2 {single pole} -body {
    set r [post loop_post.tcl {loop.txt loop_1pole.txt}]
    list {*}[loop_figures $r] [format %.2f [figure $r crossover_khz]] [dict get $r err]
} -result {90.57 80.00 100.00 {loop_post.tcl: phase never reaches -180 deg; gain margin taken at 1e+09 Hz}}

# T = 1000/((1 + s/1k)(1 + s/1M)): |T| = 1 at f^2 solving
# (1 + f^2/1e6)(1 + f^2/1e12) = 1e6, f = 786.15 kHz, and
# PM = 180 - atan(786.15) - atan(0.78615) = 51.90 deg; 120 dB at 1 GHz
test loop-1.3 {two poles} -body {
    set r [post loop_post.tcl {loop.txt loop_2pole.txt}]
    list {*}[loop_figures $r] [format %.0f [figure $r crossover_khz]]
} -result {51.90 120.00 786}

# T = 4/(1 + s/100k)^3: |T| = 1 at f = 100k sqrt(4^(2/3) - 1), so
# PM = 180 - 3 atan(1.23282) = 27.14 deg; -180 deg at 100k sqrt(3), where
# |T| = 4/8, so GM = 6.02 dB
test loop-1.4 {three poles behind a loaded break} -body {
    set r [post loop_post.tcl {loop.txt loop_3pole.txt}]
    list {*}[loop_figures $r] [dict get $r err]
} -result {27.14 6.02 {}}

# missing or garbled input
test loop-2.1 {loop gain that never reaches 1 fails} -body {
    failure [post loop_post.tcl {loop.txt loop_weak.txt}]
} -match glob -result {1 {} {*loop.txt: loop gain is below 1 at the lowest frequency}}

test loop-2.2 {no -180 deg and too short a sweep fails} -body {
    failure [post loop_post.tcl {loop.txt loop_short.txt}]
} -match glob -result {1 {} {*loop.txt: phase never reaches -180 deg and the last frequency is under 100 times*}}

test loop-2.3 {reversed probe fails} -body {
    failure [post loop_post.tcl {loop.txt loop_reversed.txt}]
} -match glob -result {1 {} {*loop.txt: * not negative feedback (probe reversed?)}}

test loop-2.4 {missing column fails} -body {
    failure [post loop_post.tcl {loop.txt loop_noii.txt}]
} -match glob -result {1 {} {*loop.txt: no column ii_im*}}

test loop-2.5 {missing file fails} -body {
    failure [post loop_post.tcl {}]
} -result {1 {} {loop_post.tcl: loop.txt: missing file}}

finish
