source [file join [file dirname [info script]] common.tcl]

test pole-1.1 {single pole at 50 MHz against the 4 MHz edge} -body {
    set r [post pole_post.tcl {inpole.txt pole_50mhz.txt}]
    list [format %.2f [figure $r in_pole_mhz]] [format %.3f [figure $r in_pole_ratio]]
} -result {50.00 12.500}

test pole-1.2 {single pole at 20 MHz against a 2 MHz edge} -body {
    set r [post pole_post.tcl {inpole.txt pole_20mhz.txt} -edge 2e6]
    list [format %.2f [figure $r in_pole_mhz]] [format %.3f [figure $r in_pole_ratio]]
} -result {20.00 10.000}

test pole-1.3 {edge measured from the prototype at 4 MHz} -body {
    set r [post pole_post.tcl {inpole.txt pole_50mhz.txt ac_hi.txt proto_4mhz.txt} -edge 0]
    format %.3f [figure $r in_pole_ratio]
} -result 12.495

# missing or garbled input
test pole-2.5 {-edge 0 without ac_hi.txt fails} -body {
    failure [post pole_post.tcl {inpole.txt pole_50mhz.txt} -edge 0]
} -match glob -result {1 {} {*ac_hi.txt: missing file}}

test pole-2.1 {no -3 dB point fails} -body {
    failure [post pole_post.tcl {inpole.txt pole_none.txt}]
} -match glob -result {1 {} {*inpole.txt: gain never falls 3 dB*}}

test pole-2.2 {missing file fails} -body {
    failure [post pole_post.tcl {}]
} -result {1 {} {pole_post.tcl: inpole.txt: missing file}}

test pole-2.3 {missing gdb column fails} -body {
    failure [post pole_post.tcl {inpole.txt ac_vdb.txt}]
} -match glob -result {1 {} {*inpole.txt: no column gdb*}}

test pole-2.4 {non-monotonic frequency fails} -body {
    failure [post pole_post.tcl {inpole.txt ac_nonmono.txt}]
} -match glob -result {1 {} {*inpole.txt: frequency is not increasing*}}

finish
