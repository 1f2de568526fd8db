source [file join [file dirname [info script]] common.tcl]

test noise-1.1 {flat 10 nV/rtHz from 10 kHz to 4 MHz} -body {
    format %.3f [figure [post noise_post.tcl {noise.txt noise_flat.txt noise_vlo.txt noise_flat.txt}] noise_uvrms]
} -result 19.975

test noise-1.2 {density rising as sqrt(1 + f/1 MHz), power integrated} -body {
    set r [post noise_post.tcl {noise.txt noise_slope.txt noise_vlo.txt noise_flat.txt}]
    # 10 nV * sqrt(3.99e6 + (4e6^2 - 1e4^2)/2e6)
    format %.3f [figure $r noise_uvrms]
} -result 34.627

test noise-1.3 {edge given} -body {
    format %.3f [figure [post noise_post.tcl {noise.txt noise_flat.txt noise_vlo.txt noise_flat.txt} -edge 2e6] noise_uvrms]
} -result 14.107

test noise-1.4 {1 MHz range integrated to its own edge, each file to its range} -body {
    set r [post noise_post.tcl {noise.txt noise_flat.txt noise_vlo.txt noise_slope.txt}]
    # 10 nV * sqrt(0.99e6 + (1e6^2 - 1e4^2)/2e6)
    list [format %.3f [figure $r noise_vlo_uvrms]] [format %.3f [figure $r noise_uvrms]]
} -result {12.206 19.975}

test noise-1.5 {1 MHz range edge given} -body {
    set r [post noise_post.tcl {noise.txt noise_flat.txt noise_vlo.txt noise_flat.txt} -edge_vlo 2e6]
    list [format %.3f [figure $r noise_vlo_uvrms]] [format %.3f [figure $r noise_uvrms]]
} -result {14.107 19.975}

# missing or garbled input
test noise-2.5 {missing 1 MHz spectrum fails} -body {
    failure [post noise_post.tcl {noise.txt noise_flat.txt}]
} -result {1 {} {noise_post.tcl: noise_vlo.txt: missing file}}

test noise-2.6 {garbled 1 MHz spectrum fails} -body {
    failure [post noise_post.tcl {noise.txt noise_flat.txt noise_vlo.txt noise_other.txt}]
} -match glob -result {1 {} {*noise_vlo.txt: no column onoise_spectrum*}}

test noise-2.1 {spectrum ending below the edge fails} -body {
    failure [post noise_post.tcl {noise.txt noise_short.txt noise_vlo.txt noise_flat.txt}]
} -match glob -result {1 {} {*noise.txt: spectrum covers * not 10000 to 4e+06 Hz}}

test noise-2.2 {wrong column fails} -body {
    failure [post noise_post.tcl {noise.txt noise_other.txt noise_vlo.txt noise_flat.txt}]
} -match glob -result {1 {} {*noise.txt: no column onoise_spectrum*}}

test noise-2.3 {missing file fails} -body {
    failure [post noise_post.tcl {}]
} -result {1 {} {noise_post.tcl: noise.txt: missing file}}

test noise-2.4 {non-numeric value fails} -body {
    failure [post noise_post.tcl {noise.txt ac_nan.txt noise_vlo.txt noise_flat.txt}]
} -match glob -result {1 {} {*non-numeric value 'nan'}}

finish
