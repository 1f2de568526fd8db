source [file join [file dirname [info script]] common.tcl]
source [file join $scripts_dir ladder.tcl]

set proto [ladder::elements {1.215477 1.189455 0.154611 1.792541 0.934644 0.441113 1.000438}]

test ladder-1.1 {equal terminations give half at DC} -body {
    format %.6f [cx::abs [ladder::gain $proto 0.0]]
} -result 0.500000

# DC with g = 0.1: source 1, shunt 0.1, series 0.1, shunt 0.1, series 0.1,
# shunt 0.1 + load 1, worked as a resistive divider
test ladder-1.2 {node loss at DC} -body {
    set z5 [expr {1.0/1.1}]
    set z3 [expr {1.0/(1.0/($z5 + 0.1) + 0.1)}]
    set z1 [expr {1.0/(1.0/($z3 + 0.1) + 0.1)}]
    set expected [expr {$z1/(1.0 + $z1)*$z3/($z3 + 0.1)*$z5/($z5 + 0.1)}]
    near [cx::abs [ladder::gain $proto 0.0 0.1]] $expected 1e-12
} -result 1

test ladder-1.3 {ripple at the edge and attenuation at 1.5 times it} -body {
    set g0 [ladder::gain_db $proto 0.0]
    list [format %.3f [expr {$g0 - [ladder::gain_db $proto 1.0]}]] \
        [format %.2f [expr {$g0 - [ladder::gain_db $proto 1.5]}]]
} -result {0.200 46.48}

test ladder-1.4 {notches at the two branch resonances} -body {
    set w2 [expr {1.0/sqrt(1.189455*0.154611)}]
    set w4 [expr {1.0/sqrt(0.934644*0.441113)}]
    list [expr {[ladder::gain_db $proto [expr {$w2*1.000001}]] < -100}] \
        [expr {[ladder::gain_db $proto [expr {$w4*1.000001}]] < -100}] \
        [format %.3f $w4] [format %.3f $w2]
} -result {1 1 1.557 2.332}

test ladder-1.5 {input pole adds 3 dB at its frequency} -body {
    format %.4f [expr {[ladder::gain_db $proto 10.0] - [ladder::gain_db $proto 10.0 0.0 10.0]}]
} -result 3.0103

test ladder-1.6 {denominator polynomial matches the nodal gain} -body {
    set d [ladder::denominator $proto]
    set w 0.7
    set vs {0.0 0.0}
    set power {1.0 0.0}
    foreach a $d {
        set vs [cx::add $vs [cx::scale $power $a]]
        set power [cx::mul $power [list 0.0 $w]]
    }
    set n [expr {(1 - $w*$w*1.189455*0.154611)*(1 - $w*$w*0.934644*0.441113)}]
    list [llength $d] [format %.3f [lindex $d 0]] \
        [near [cx::abs [cx::div [list $n 0.0] $vs]] [cx::abs [ladder::gain $proto $w]] 1e-12]
} -result {6 2.000 1}

test ladder-2.1 {missing element fails} -body {
    ladder::gain [dict remove $proto c3] 1.0
} -returnCodes error -match glob -result {*c3*}

finish
