source [file join [file dirname [info script]] common.tcl]
source [file join $scripts_dir model_lib.tcl]

set root [file dirname $scripts_dir]

proc pulse_figures {name} {
    lassign [filter::read_time [case $name] {vsig vout}] time vsig vout
    set grid [model::log_grid 1e4 1e8 100]
    if {[lindex $time 1] - [lindex $time 0] > 3e-9} {
        set grid [model::log_grid 1e4 5e7 100]
    }
    set figures [model::ac_figures $grid [model::pulse_gain $time $vsig $vout $grid]]
    list [dict get $figures fp] [dict get $figures ripple]
}

# gain of the first-order low-pass of the cases, y[n] = a y[n-1] + (1 - a) u[n]
proc first_order_db {edge step f} {
    set pi [expr {acos(-1)}]
    set w3 [expr {2*$pi*$edge/0.935*$step}]
    set b [expr {2.0 - cos($w3)}]
    set a [expr {$b - sqrt($b*$b - 1.0)}]
    set w [expr {2*$pi*$f*$step}]
    expr {10.0*log10((1.0 - $a)**2/(1.0 - 2.0*$a*cos($w) + $a*$a))}
}

proc block_parameters {{change {}}} {
    set values [model::read_log [case model_blocks_log.txt]]
    dict for {name value} $change {
        dict set values $name $value
    }
    set table [filter::read_table [case model_dc.txt]]
    set dc [list [filter::scale $table] [filter::column $table gmcell_i] [filter::column $table gmin_i]]
    set instances [concat \
        [model::ladder_instances [model::read_text [case model_ladder.spice]]] \
        [model::cell_instances [model::read_text [file join $::root spice core.spice]] baregm_core]]
    model::parameters $values $dc $instances [model::read_text [file join $::root tb fixture.spice]]
}

proc within {value expected relative} {
    expr {abs($value - $expected) <= $relative*abs($expected)}
}

# edge and ripple of a pulse response with a known answer
test model-1.1 {first-order response at 4 MHz reads its edge and ripple} -body {
    lassign [pulse_figures model_pulse_4mhz.txt] fp ripple
    set expected [expr {[first_order_db 4e6 2e-9 1e4] - [first_order_db 4e6 2e-9 4e6]}]
    list [within $fp 4e6 1e-4] [within $ripple $expected 1e-3]
} -result {1 1}

test model-1.2 {first-order response at 2 MHz, other step, reads half the edge} -body {
    lassign [pulse_figures model_pulse_2mhz.txt] fp ripple
    within $fp 2e6 1e-4
} -result 1

test model-1.3 {a response that has not died out fails} -body {
    pulse_figures model_pulse_cut.txt
} -returnCodes error -match glob -result {pulse response has not died out*}

test model-1.4 {an uneven time step fails} -body {
    pulse_figures model_pulse_uneven.txt
} -returnCodes error -match glob -result {pulse response is not uniformly sampled*}

test model-1.5 {a non-numeric sample fails} -body {
    pulse_figures model_pulse_nan.txt
} -returnCodes error -match glob -result {*non-numeric value 'nan'}

test model-1.6 {a missing record fails} -body {
    pulse_figures model_pulse_none.txt
} -returnCodes error -result {model_pulse_none.txt: missing file}

test model-1.7 {goertzel gives a tone's amplitude and phase} -body {
    set samples {}
    for {set n 0} {$n < 400} {incr n} {
        lappend samples [expr {0.3*cos(2*acos(-1)*$n/40.0 + 0.5)}]
    }
    lassign [model::goertzel $samples [expr {2*acos(-1)/40.0}]] re im
    list [format %.6f [expr {2*hypot($re, $im)/400}]] [format %.6f [expr {atan2($im, $re)}]]
} -result {0.300000 0.500000}

# worst of the three ranges, each range the worst in turn, against the transistors
test model-2.1 {edge error is the worst range, 4 MHz range worst} -body {
    lmap value [model::edge_error {{4.04e6 4.0e6} {2.01e6 2.0e6} {1.002e6 1.0e6}}] {format %.4f $value}
} -result {1.0000 1.0000 0.5000 0.2000}

test model-2.2 {edge error is the worst range, 2 MHz range worst} -body {
    lmap value [model::edge_error {{4.02e6 4.0e6} {2.02e6 2.0e6} {1.002e6 1.0e6}}] {format %.4f $value}
} -result {1.0000 0.5000 1.0000 0.2000}

test model-2.3 {edge error is the worst range, 1 MHz range worst} -body {
    lmap value [model::edge_error {{4.02e6 4.0e6} {2.002e6 2.0e6} {1.01e6 1.0e6}}] {format %.4f $value}
} -result {1.0000 0.5000 0.1000 1.0000}

test model-2.4 {edge error counts a low model as a high one} -body {
    format %.4f [lindex [model::edge_error {{3.96e6 4.0e6} {2.0e6 2.0e6} {0.995e6 1.0e6}}] 0]
} -result 1.0000

test model-2.5 {edge error is over the transistors' edge, not the model's} -body {
    format %.4f [lindex [model::edge_error {{4.0e6 4.04e6} {2.0e6 2.0e6} {1.0e6 1.0e6}}] 0]
} -result 0.9901

test model-2.6 {a missing edge fails} -body {
    model::edge_error {{4.0e6 4.0e6} {2.0e6 2.0e6} {1.0e6 {}}}
} -returnCodes error -result {edge '' is not a positive number}

test model-2.10 {a range with one edge fails} -body {
    model::edge_error {{4.0e6 4.0e6} {2.0e6 2.0e6} {1.0e6}}
} -returnCodes error -result {edge pair '1.0e6' is not a model's and a transistors' edge}

test model-2.7 {a zero edge fails} -body {
    model::edge_error {{4.0e6 4.0e6} {0 2.0e6} {1.0e6 1.0e6}}
} -returnCodes error -result {edge '0' is not a positive number}

test model-2.8 {a garbled edge fails} -body {
    model::edge_error {{4.0e6 4.0e6} {2.0e6 2.0e6} {nan 1.0e6}}
} -returnCodes error -result {edge 'nan' is not a positive number}

test model-2.9 {no edges fail} -body {
    model::edge_error {}
} -returnCodes error -result {no edges}

# the block log and the large-signal fit
test model-3.1 {log values are read as number lists} -body {
    set values [model::read_log [case model_blocks_log.txt]]
    list [model::value $values y_gfo 2] [model::value [model::read_log [case model_filter_log.txt]] op2 6]
} -result {{-0.0001 6e-14} {1.0 0.0 1.172 0.562 0.602 0.563}}

test model-3.2 {a missing value fails} -body {
    model::value [model::read_log [case model_blocks_log.txt]] y_nothing 2
} -returnCodes error -result {no y_nothing in the log}

test model-3.3 {a value of the wrong length fails} -body {
    model::value [model::read_log [case model_blocks_log.txt]] y_gfo 1
} -returnCodes error -result {y_gfo has 2 values, expected 1}

test model-3.4 {a garbled value fails} -body {
    set path [file join $scratch_dir garbled.log]
    file mkdir $scratch_dir
    set channel [open $path w]
    puts $channel "y_gfo = -1e-4 nan"
    close $channel
    model::read_log $path
} -returnCodes error -result {garbled.log: y_gfo: non-numeric value 'nan'}

test model-3.5 {a value printed twice fails} -body {
    set path [file join $scratch_dir twice.log]
    set channel [open $path w]
    puts $channel "y_gfo = -1e-4 0\ny_gfo = -1e-4 0"
    close $channel
    model::read_log $path
} -returnCodes error -result {twice.log: y_gfo printed twice}

test model-3.6 {a missing log fails} -body {
    model::read_log [case model_none.log]
} -returnCodes error -result {model_none.log: missing file}

test model-3.7 {cubic and quintic terms of the large-signal table} -body {
    set table [filter::read_table [case model_dc.txt]]
    set v [filter::scale $table]
    list {*}[lmap x [model::odd_terms $v [filter::column $table gmcell_i]] {format %.4g $x}] \
        {*}[lmap x [model::odd_terms $v [filter::column $table gmin_i]] {format %.4g $x}]
} -result {0.0003 0.0012 0.00024 0.0016}

test model-3.8 {a table too short for the fit fails} -body {
    model::odd_terms {-0.1 0 0.1} {-1e-5 0 1e-5}
} -returnCodes error -result {large-signal table has 3 points, too few for a fit of order 5}

test model-3.9 {operating points are picked by range pins, in any order} -body {
    set values [model::read_log [case model_filter_log.txt]]
    set turned [dict create op1 [dict get $values op3] op2 [dict get $values op1] op3 [dict get $values op2]]
    list [model::operating_point $values 0] [model::operating_point $turned 0] \
        [model::operating_point $turned 1] [model::operating_point $turned 2]
} -result {{1.17 0.56 0.6 0.561} {1.17 0.56 0.6 0.561} {1.172 0.562 0.602 0.563} {1.174 0.564 0.604 0.565}}

test model-3.10 {two operating points of one range fail} -body {
    set values [model::read_log [case model_filter_log.txt]]
    dict set values op2 [dict get $values op1]
    model::operating_point $values 1
} -returnCodes error -result {the filter deck has 0 operating points in range 1, not one}

test model-3.11 {range_vlo selects the 1 MHz range whatever range_lo is} -body {
    set values [model::read_log [case model_filter_log.txt]]
    dict set values op3 {0.0 1.0 1.18 0.57 0.61 0.571}
    model::operating_point $values 2
} -result {1.18 0.57 0.61 0.571}

test model-3.12 {a range pin that is not 0 or 1 fails} -body {
    set values [model::read_log [case model_filter_log.txt]]
    dict set values op3 {1.0 0.5 1.18 0.57 0.61 0.571}
    model::operating_point $values 2
} -returnCodes error -result {op3: range pins '1.0 0.5' are not 0 or 1}

test model-3.13 {an operating point without its range pins fails} -body {
    set values [model::read_log [case model_filter_log.txt]]
    dict set values op2 {1.0 1.172 0.562 0.602 0.563}
    model::operating_point $values 0
} -returnCodes error -result {op2 has 5 values, expected 6}

# the model's parameters from the round values of the block log
test model-4.1 {nodes sum their cells and their share of the network} -body {
    set p [block_parameters]
    list [within [dict get $p c_x2] 4.77e-12 1e-6] [within [dict get $p g_x2] 3.1e-6 1e-6] \
        [within [dict get $p c_v1] 4.813e-12 1e-6] [within [dict get $p g_v1] 6.2e-6 1e-6] \
        [within [dict get $p c_v5] 3.948e-12 1e-6] [within [dict get $p c_v3] 7.22e-12 1e-6]
} -result {1 1 1 1 1 1}

test model-4.2 {the low range adds banks and the cancel cells} -body {
    set p [block_parameters]
    list [within [dict get $p cb_x2] 3.35e-12 1e-6] [within [dict get $p gb_x2] -0.99e-6 1e-6] \
        [within [dict get $p cb_v1] 3.4e-12 1e-6] [within [dict get $p gb_v1] 1e-8 1e-6] \
        [within [dict get $p c_2] 0.6e-12 1e-6] [within [dict get $p cb_2] 0.6e-12 1e-6] \
        [within [dict get $p c_4] 1.75e-12 1e-6]
} -result {1 1 1 1 1 1 1}

test model-4.8 {the 1 MHz range adds both banks, the cancel cells and its gyrator inputs} -body {
    set p [block_parameters]
    list [within [dict get $p cv_x2] 9.73e-12 1e-6] [within [dict get $p gv_x2] -0.978e-6 1e-6] \
        [within [dict get $p cv_v1] 10.19e-12 1e-6] [within [dict get $p gv_v1] 2.1e-8 1e-6] \
        [within [dict get $p cv_2] 1.8e-12 1e-6] [within [dict get $p cv_4] 5.25e-12 1e-6] \
        [within [dict get $p cv_v5] 4.64e-12 1e-6] [within [dict get $p cv_v3] 17.08e-12 1e-6]
} -result {1 1 1 1 1 1 1 1}

test model-4.9 {the gyrator cells' transcapacitances come from the unit in each range} -body {
    set p [block_parameters]
    list [within [dict get $p cf] 6e-14 1e-9] [within [dict get $p cr] 2e-15 1e-9] \
        [within [dict get $p cf_v] 1.2e-13 1e-9] [within [dict get $p cr_v] 3e-15 1e-9] \
        [within [dict get $p gm] 1e-4 1e-9]
} -result {1 1 1 1 1}

test model-4.10 {a coupling in the 1 MHz range's network fails} -body {
    block_parameters {y_net2_15 {0 1e-13}}
} -returnCodes error -result {the capacitor network couples nodes 1 and 5 (0 S, 1e-13 F)}

test model-4.11 {a missing 1 MHz network value fails} -body {
    set values [model::read_log [case model_blocks_log.txt]]
    dict unset values y_net2_33
    set table [filter::read_table [case model_dc.txt]]
    set dc [list [filter::scale $table] [filter::column $table gmcell_i] [filter::column $table gmin_i]]
    set instances [concat [model::ladder_instances [model::read_text [case model_ladder.spice]]] \
        [model::cell_instances [model::read_text [file join $root spice core.spice]] baregm_core]]
    model::parameters $values $dc $instances [model::read_text [file join $root tb fixture.spice]]
} -returnCodes error -result {no y_net2_33 in the log}

test model-4.12 {a gyrator cell behind a network at its input fails} -body {
    set text [string map {"xota5a v3p v3n x4p x4n" "xota5a v3lp v3ln x4p x4n"} \
        [model::read_text [case model_ladder.spice]]]
    set instances [model::ladder_instances $text]
    model::cell_admittance $instances [model::read_log [case model_blocks_log.txt]]
} -returnCodes error -result {xota5a: input v3lp reaches the node nets '', not one}

test model-4.3 {input node, cells and the common-mode coefficient} -body {
    set p [block_parameters]
    list [within [dict get $p rs] 1e4 1e-9] [within [dict get $p c_in] 1.1e-13 1e-6] \
        [within [dict get $p g_in] 1.5e-5 1e-6] [within [dict get $p cm_div] 0.1 1e-9] \
        [within [dict get $p gm] 1e-4 1e-9] [within [dict get $p gm1] 1.1e-4 1e-9] \
        [within [dict get $p cf] 6e-14 1e-9] [within [dict get $p cr] 2e-15 1e-9] \
        [within [dict get $p cm_a1] 0.4 1e-6] [within [dict get $p cm_a2] 1.454545 1e-5] \
        [within [dict get $p g3] 3e-4 1e-6] [within [dict get $p g5_1] 1.6e-3 1e-6]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test model-4.4 {gm falling with the common mode gives a negative coefficient} -body {
    set p [block_parameters {y_mxo_down {-0.0001112 0} y_mxo_up {-0.000109 0}}]
    within [dict get $p cm_a1] -0.4 1e-6
} -result 1

test model-4.5 {a coupling between nodes other than c2 and c4 fails} -body {
    block_parameters {y_net0_24 {0 1e-13}}
} -returnCodes error -result {the capacitor network couples nodes 2 and 4 (0 S, 1e-13 F)}

test model-4.6 {a missing block value fails} -body {
    set values [model::read_log [case model_blocks_log.txt]]
    dict unset values y_cn
    set instances [model::ladder_instances [model::read_text [case model_ladder.spice]]]
    model::cell_admittance $instances $values
} -returnCodes error -result {no y_cn in the log}

test model-4.7 {a ladder whose cells couple other nodes than the model's fails} -body {
    set text [string map {"xota3b v3p v3n x2n x2p" "xota3b v3p v3n x2p x2n"} \
        [model::read_text [case model_ladder.spice]]]
    set instances [concat [model::ladder_instances $text] \
        [model::cell_instances [model::read_text [file join $root spice core.spice]] baregm_core]]
    model::cell_admittance $instances [model::read_log [case model_blocks_log.txt]]
} -returnCodes error -match glob -result {the ladder's cells couple *gyrator v3 x2 1*}

# the ladder's capacitor network
test model-5.1 {the network keeps capacitors and both banks and drops the cells} -body {
    set network [model::capacitor_network [model::read_text [case model_ladder.spice]]]
    list [lindex [split $network \n] 0] [regexp {gmcell|cmquad|cancel|gmin|cmterm} $network] \
        [regexp -line {^xc1a v1p v1n sky130_fd_pr__cap_mim_m3_1} $network] \
        [regexp -line {^xbl2u1 x2p x2n .* conn connb park parkb } $network] \
        [regexp -line {^xvl2u1 x2p x2n .* connv connvb parkv parkvb } $network]
} -result {{.subckt ladder_caps inp inn outp outn v1p v1n vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss x2p x2n v3p v3n x4p x4n} 0 1 1 1}

test model-5.2 {a ladder with other ports fails} -body {
    model::capacitor_network ".subckt ladder inp inn outp outn vddi\nxc1a v1p v1n cap\n.ends\n"
} -returnCodes error -result {ladder ports are 'inp inn outp outn vddi', the capacitor network expects 'inp inn outp outn v1p v1n vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss'}

test model-5.6 {a ladder of two ranges fails} -body {
    model::capacitor_network ".subckt ladder inp inn outp outn v1p v1n vddi vcm conn connb park parkb vdd vss\nxc1a v1p v1n cap\n.ends\n"
} -returnCodes error -match glob -result {ladder ports are 'inp inn outp outn v1p v1n vddi vcm conn connb park parkb vdd vss', *}

test model-5.3 {a text with no ladder fails} -body {
    model::capacitor_network ".subckt other a b\n.ends\n"
} -returnCodes error -result {no subcircuit ladder}

test model-5.4 {spice values with and without a suffix} -body {
    list [model::spice_value "rsp srcp inp 10k" {rsp\s+\S+\s+inp}] \
        [model::spice_value "clp outp 0 1p" {clp\s+outp\s+0}] \
        [model::spice_value "r1 a b 2.5meg" {r1\s+a\s+b}] \
        [model::spice_value "r1 a b 470" {r1\s+a\s+b}]
} -result {10000.0 1e-12 2500000.0 470.0}

test model-5.5 {a missing spice line fails} -body {
    model::spice_value "rsp srcp inp 10k" {clp\s+outp\s+0}
} -returnCodes error -result {no line matches 'clp\s+outp\s+0'}

# the bench itself
test model-6.1 {the bench fails without its run folder} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec [info nameofexecutable] [file join $scripts_dir model.tcl] 2>@1} out]
    array set ::env $saved
    list $code [lindex [split $out \n] 0]
} -result {1 {model.tcl: SIGNOFF_DIR is not set}}

# the rail and the nodes' common mode
proc ripple_parameters {{change {}}} {
    set values [model::read_log [case model_blocks_log.txt]]
    set filter [model::read_log [case model_filter_log.txt]]
    dict for {name value} $change {
        dict set filter $name $value
    }
    set table [filter::read_table [case model_even.txt]]
    set columns {}
    foreach column {gmcell_cm gmcell_sup gmin_cm gmin_sup quad_cm quad_sup quadx_cm quadx_sup cmterm_sup} {
        dict set columns $column [filter::column $table $column]
    }
    model::ripple_parameters $values [list [filter::scale $table] $columns] $filter
}

test model-7.1 {gm against the rail and the input common mode} -body {
    set p [ripple_parameters]
    list [within [dict get $p a_r] 3.5 1e-6] [within [dict get $p a_r1] 3.636364 1e-6] \
        [within [dict get $p a_i] 1.0 1e-6]
} -result {1 1 1}

test model-7.2 {gm falling with the rail gives a negative coefficient} -body {
    set values [model::read_log [case model_blocks_log.txt]]
    dict set values gm_rail_down {-0.00010175 -0.000112}
    dict set values gm_rail_up {-9.825e-05 -0.000108}
    set table [filter::read_table [case model_even.txt]]
    set columns {}
    foreach column {gmcell_cm gmcell_sup gmin_cm gmin_sup quad_cm quad_sup quadx_cm quadx_sup cmterm_sup} {
        dict set columns $column [filter::column $table $column]
    }
    set p [model::ripple_parameters $values [list [filter::scale $table] $columns] \
        [model::read_log [case model_filter_log.txt]]]
    within [dict get $p a_r] -3.5 1e-6
} -result 1

test model-7.3 {even-order terms of the large-signal table, odd terms left out} -body {
    set p [ripple_parameters]
    list [within [dict get $p e] 1.4e-6 1e-6] [within [dict get $p d] 4.8e-4 1e-6] \
        [within [dict get $p e_1] 1.8e-6 1e-6] [within [dict get $p d_1] 6.2e-4 1e-6] \
        [within [dict get $p e_q] -2.7e-5 1e-6] [within [dict get $p d_x] 1.9e-4 1e-6] \
        [within [dict get $p d_t] -1.1e-5 1e-6]
} -result {1 1 1 1 1 1 1}

test model-7.4 {admittance of the rail and the common modes from the impedances} -body {
    set p [ripple_parameters]
    list [within [dict get $p gy_00] 4e-3 1e-6] [within [dict get $p cy_00] 70e-12 1e-6] \
        [within [dict get $p gy_11] 6e-5 1e-6] [within [dict get $p cy_55] 3e-12 1e-6] \
        [within [dict get $p gy_10] -2.5e-5 1e-6] [expr {abs([dict get $p gy_01]) < 1e-12}] \
        [expr {abs([dict get $p cy_10]) < 1e-20}]
} -result {1 1 1 1 1 1 1}

test model-7.5 {complex inverse of a full matrix, checked by its product} -body {
    set re {{1.0 2.0} {0.5 -1.0}}
    set im {{0.5 0.0} {1.0 3.0}}
    lassign [model::complex_inverse $re $im] ire iim
    set out {}
    for {set r 0} {$r < 2} {incr r} {
        for {set c 0} {$c < 2} {incr c} {
            set sum {0.0 0.0}
            for {set k 0} {$k < 2} {incr k} {
                set sum [cx::add $sum [cx::mul [list [lindex $re $r $k] [lindex $im $r $k]] \
                    [list [lindex $ire $k $c] [lindex $iim $k $c]]]]
            }
            lappend out [format %.6f [lindex $sum 0]] [format %.6f [lindex $sum 1]]
        }
    }
    string map {-0.000000 0.000000} $out
} -result {1.000000 0.000000 0.000000 0.000000 0.000000 0.000000 1.000000 0.000000}

test model-7.6 {a probe run with a value missing fails} -body {
    ripple_parameters {z_x4 {1 2 3}}
} -returnCodes error -result {z_x4 has 3 values, expected 12}

test model-7.7 {a large-signal table without its columns fails} -body {
    set filter [model::read_log [case model_filter_log.txt]]
    set table [filter::read_table [case model_even.txt]]
    model::ripple_parameters [model::read_log [case model_blocks_log.txt]] \
        [list [filter::scale $table] {}] $filter
} -returnCodes error -result {large-signal table has no column gmcell_cm}

test model-7.8 {a missing probe run fails} -body {
    set filter [model::read_log [case model_filter_log.txt]]
    dict unset filter z_v3
    set table [filter::read_table [case model_even.txt]]
    set columns {}
    foreach column {gmcell_cm gmcell_sup gmin_cm gmin_sup quad_cm quad_sup quadx_cm quadx_sup cmterm_sup} {
        dict set columns $column [filter::column $table $column]
    }
    model::ripple_parameters [model::read_log [case model_blocks_log.txt]] \
        [list [filter::scale $table] $columns] $filter
} -returnCodes error -result {no z_v3 in the log}

test model-7.9 {a missing gm line fails} -body {
    set values [model::read_log [case model_blocks_log.txt]]
    dict unset values gm_cm_up
    model::ripple_parameters $values {} {}
} -returnCodes error -result {no gm_cm_up in the log}

test model-7.10 {a table too short for the even fit fails} -body {
    model::even_term {-0.1 0 0.1} {1e-6 0 1e-6}
} -returnCodes error -result {large-signal table has 3 points, too few for a fit of order 4}

test model-7.11 {the probed ladder has its probes before its .ends, at rest} -body {
    set text [model::probed_ladder [model::read_text [case model_ladder.spice]]]
    set lines [split $text \n]
    set at [lsearch -regexp $lines {^\.ends}]
    list [llength [lsearch -all -regexp $lines {^iprobe_\S+ vss \S+ dc 0 ac 0$}]] \
        [lindex $lines [expr {$at - 11}]] [lindex $lines [expr {$at - 1}]]
} -result {11 {iprobe_r vss vddi dc 0 ac 0} {iprobe_outn vss outn dc 0 ac 0}}

test model-7.12 {a ladder without a node net fails the probes} -body {
    model::probed_ladder ".subckt ladder inp inn outp outn v1p v1n vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss\nxa v1p v1n x2p x2n vddi vss gmcell\n.ends\n"
} -returnCodes error -result {ladder has no net v3p}

test model-7.13 {the probes' control drives each port in turn and prints twelve values} -body {
    set lines [split [model::probe_control] \n]
    set echoes [lsearch -all -inline -regexp $lines {^echo}]
    list [llength $echoes] [llength [regexp -all -inline {\$&} [lindex $echoes 0]]] \
        [lsearch -inline -regexp $lines {^ac }] [lindex $lines 1] [lindex $lines end-1]
} -result {6 12 {ac lin 1 2e6 2e6} {alter i.xdut.xladder.iprobe_r acmag=1} {alter i.xdut.xladder.iprobe_outn acmag=0}}

# the whole filter's deck as the bench writes it: $ROOT replaced, a file that
# names $ROOT itself written out in place, the others left as includes
test model-8.1 {deck text inlines only the includes that name ROOT} -body {
    set folder [file join $scratch_dir decks]
    file mkdir $folder
    set channel [open [file join $folder plain.spice] w]
    puts $channel "* plain\nr1 a b 1k"
    close $channel
    set channel [open [file join $folder rooted.spice] w]
    puts $channel ".model m d_cosim simulation=\"\$ROOT/build/x.so\""
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel "title line\n.include \$ROOT/plain.spice\n.include \$ROOT/rooted.spice\nv1 a 0 1\n.end\nafter end"
    close $channel
    lassign [model::deck_text [file join $folder deck.sp] $folder] title body
    list $title [string map [list $folder ROOT] $body]
} -result {{title line} {.include ROOT/plain.spice
.model m d_cosim simulation="ROOT/build/x.so"
v1 a 0 1}}

test model-8.2 {deck text fails on a missing include} -body {
    set folder [file join $scratch_dir decks2]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "title\n.include \$ROOT/none.spice\n.end"
    close $channel
    list [catch {model::deck_text [file join $folder deck.sp] $folder} message] $message
} -result {1 {none.spice: missing file}}

# the gyrator cells' input networks: a series resistor a side with a switch
# across it, as the 1 MHz range's lag would be drawn

# the test ladder with that network at the input of each cell named, each as
# wide as its switch width says
proc lag_ladder {names {width 2}} {
    set text [model::read_text [case model_ladder.spice]]
    set added {}
    foreach name $names {
        if {![regexp -line "^$name (\\S+) (\\S+) (.*)\$" $text -> p n rest]} {
            error "no $name"
        }
        set text [regsub -line "^$name .*\$" $text "$name ${name}_p ${name}_n $rest"]
        foreach side {p n} net [list $p $n] {
            lappend added "xr$name$side $net ${name}_$side vss sky130_fd_pr__res_high_po_0p35 l=3.5 mult=1" \
                "xs$name$side $net connvb ${name}_$side vss sky130_fd_pr__nfet_01v8 L=0.15 W=$width nf=1"
        }
    }
    string map [list ".ends" "[join $added \n]\n.ends"] $text
}

set gyrators {xota3a xota3b xota4a xota4b xota5a xota5b xota6a xota6b}

test model-10.1 {networks resolve each gyrator cell's input to its node} -body {
    set plain [model::ladder_instances [model::read_text [case model_ladder.spice]]]
    set lag [model::ladder_instances [lag_ladder $gyrators]]
    list [expr {$plain eq $lag}] [lsearch -inline -index 0 $lag xota3b] \
        [llength [lindex [model::cell_admittance [concat $lag [model::cell_instances \
            [model::read_text [file join $root spice core.spice]] baregm_core]] \
            [model::read_log [case model_blocks_log.txt]]] 2]]
} -result {1 {xota3b gyrator {v3p v3n x2n x2p vddi vss}} 12}

test model-10.2 {the unit is the first gyrator cell with its network, at its ports} -body {
    set lines [split [model::gyrator_unit [lag_ladder $gyrators]] \n]
    list [lindex $lines 1] [lindex $lines 2] [lsort [lrange $lines 3 6]] [lindex $lines 7]
} -result {{.subckt gyrator_unit ip in op on vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss} {xota3a xota3a_p xota3a_n op on vddi vss gmcell} {{xrxota3an in xota3a_n vss sky130_fd_pr__res_high_po_0p35 l=3.5 mult=1} {xrxota3ap ip xota3a_p vss sky130_fd_pr__res_high_po_0p35 l=3.5 mult=1} {xsxota3an in connvb xota3a_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1} {xsxota3ap ip connvb xota3a_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1}} .ends}

test model-10.3 {with no network the unit is a bare gmcell} -body {
    lrange [split [model::gyrator_unit [model::read_text [case model_ladder.spice]]] \n] 2 3
} -result {{xota3a ip in op on vddi vss gmcell} .ends}

test model-10.4 {the capacitor network leaves the input networks out} -body {
    set network [model::capacitor_network [lag_ladder $gyrators]]
    list [regexp -line {^x[rs]xota} $network] [regexp -line {^xvl2u1 } $network]
} -result {0 1}

test model-10.5 {gyrator cells with different networks fail} -body {
    model::gyrator_unit [string map {"xsxota5bp outp connvb xota5b_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2"
        "xsxota5bp outp connvb xota5b_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=4"} [lag_ladder $gyrators]]
} -returnCodes error -result {the gyrator cells' input networks differ: xota5a and xota5b}

test model-10.6 {some gyrator cells without a network fail} -body {
    model::gyrator_unit [lag_ladder {xota4a xota4b}]
} -returnCodes error -result {the gyrator cells' input networks differ: xota3b and xota4a}

test model-10.7 {a network that crosses its sides gives the cell the other sign} -body {
    set text [string map {"xrxota3ap v1p " "xrxota3ap v1n " "xsxota3ap v1p " "xsxota3ap v1n "
        "xrxota3an v1n " "xrxota3an v1p " "xsxota3an v1n " "xsxota3an v1p "} [lag_ladder $gyrators]]
    lsearch -inline -index 0 [model::ladder_instances $text] xota3a
} -result {xota3a gyrator {v1n v1p x2p x2n vddi vss}}

test model-10.8 {a network that reaches both sides of a node fails} -body {
    model::gyrator_networks [string map {".ends" "xcq xota3a_p v1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends"} \
        [lag_ladder $gyrators]]
} -returnCodes error -result {xota3a: input xota3a_p reaches the node nets 'v1p v1n', not one}

test model-10.9 {element lines: subcircuit, resistor, transistor} -body {
    list [model::element "xr a b vss sky130_fd_pr__res_high_po_0p35 l=3.5 mult=1"] \
        [model::element "r1 a b 2.3k"] [model::element "m1 d g s b nch w=1u"] \
        [model::element "xu a b vdd vss capsw"]
} -result {{xr {a b vss} {sky130_fd_pr__res_high_po_0p35 l=3.5 mult=1}} {r1 {a b} 2.3k} {m1 {d g s b} {nch w=1u}} {xu {a b vdd vss} capsw}}

test model-10.10 {an element that the network reader does not know fails} -body {
    model::element "q1 c b e npn"
} -returnCodes error -result {q1: element not read}

# the model in Icarus: a linear ladder whose 2 MHz and 1 MHz ranges double
# and quadruple every capacitance, stepped at twice and four times the step
# with the pulse stretched as much, answers with the 4 MHz range's samples

proc model_vvp {} {
    set vvp [file join $::scratch_dir model.vvp]
    if {![file exists $vvp]} {
        file mkdir $::scratch_dir
        exec iverilog -g2012 -o $vvp [file join $::root model baregm_model.sv] \
            [file join $::root model baregm_model_tb.sv] 2>@1
    }
    return $vvp
}

# parameters of a linear ladder, with the changes given; gyrator cells'
# transcapacitances cf, cr in the 4 and 2 MHz ranges, cf_v, cr_v in the 1 MHz
proc model_params {name change} {
    set p [dict create rs 1e4 c_in 0 g_in 1e-5 cm_div 0.1 gm1 1e-4 g3_1 0 g5_1 0 \
        cm_a1 0 cm_a2 0 cf_1 0 cr_1 0 gm 1e-4 g3 0 g5 0 cf 0 cr 0 cf_v 0 cr_v 0 \
        c_2 0.6e-12 c_4 1.75e-12 a_r 0 a_i 0 a_r1 0 e 0 d 0 e_1 0 d_1 0 e_q 0 d_q 0 \
        e_x 0 d_x 0 d_t 0]
    foreach node {v1 x2 v3 x4 v5} c {4.8e-12 4.8e-12 7.2e-12 4.8e-12 4.0e-12} {
        dict set p c_$node $c
        dict set p g_$node 1e-6
        dict set p cb_$node $c
        dict set p gb_$node 0
        dict set p cv_$node [expr {3*$c}]
        dict set p gv_$node 0
    }
    foreach k {2 4} {
        dict set p cb_$k [dict get $p c_$k]
        dict set p cv_$k [expr {3*[dict get $p c_$k]}]
    }
    for {set k 0} {$k < 6} {incr k} {
        for {set j 0} {$j < 6} {incr j} {
            dict set p gy_$k$j [expr {$k == $j ? 1e-3 : 0}]
            dict set p cy_$k$j [expr {$k == $j ? 1e-12 : 0}]
        }
    }
    set p [dict merge $p $change]
    set path [file join $::scratch_dir $name]
    model::write_parameters $path $p
    return $path
}

# the model's output samples for range pins lo and vlo, stepped at scale ns
# with the pulse scaled as much
proc model_pulse {params lo vlo scale} {
    set out [file join $::scratch_dir pulse[incr ::run_count].txt]
    model::vvp [model_vvp] +model_params=$params +model_step_ns=$scale +out=$out \
        +stop_us=[expr {2*$scale}] +range_lo=$lo +range_vlo=$vlo \
        +pulse=0.1 +sigma_ns=[expr {3*$scale}] +center_ns=[expr {20*$scale}]
    lindex [filter::read_time $out {vsig vout}] 2
}

# largest difference of two records over the first one's peak
proc model_apart {a b} {
    if {[llength $a] != [llength $b]} {
        error "records of [llength $a] and [llength $b] samples"
    }
    set peak 0.0
    set worst 0.0
    foreach x $a y $b {
        set peak [expr {max($peak, abs($x))}]
        set worst [expr {max($worst, abs($x - $y))}]
    }
    expr {$worst/$peak}
}

test model-9.1 {each range's capacitances scale the 4 MHz range's response in time} -body {
    set params [model_params linear.txt {}]
    set hi [model_pulse $params 0 0 1]
    list [expr {[model_apart $hi [model_pulse $params 1 0 2]] < 1e-9}] \
        [expr {[model_apart $hi [model_pulse $params 0 1 4]] < 1e-9}] \
        [expr {[model_apart $hi [model_pulse $params 1 1 4]] < 1e-9}]
} -result {1 1 1}

test model-9.2 {the wrong range's capacitances do not scale it} -body {
    set params [model_params linear.txt {}]
    set hi [model_pulse $params 0 0 1]
    list [expr {[model_apart $hi [model_pulse $params 1 0 4]] > 0.01}] \
        [expr {[model_apart $hi [model_pulse $params 0 1 2]] > 0.01}] \
        [expr {[model_apart $hi [model_pulse $params 0 0 4]] > 0.01}]
} -result {1 1 1}

test model-9.3 {the gyrator cells take cf_v and cr_v in the 1 MHz range only} -body {
    set params [model_params lag.txt {cf 6e-14 cr 2e-15 cf_v 2.4e-13 cr_v 8e-15}]
    set same [model_params nolag.txt {cf 6e-14 cr 2e-15 cf_v 6e-14 cr_v 2e-15}]
    set hi [model_pulse $params 0 0 1]
    list [expr {[model_apart $hi [model_pulse $params 0 1 4]] < 1e-9}] \
        [expr {[model_apart $hi [model_pulse $same 0 1 4]] > 1e-4}] \
        [expr {[model_apart $hi [model_pulse $same 0 0 1]] < 1e-12}]
} -result {1 1 1}

test model-9.4 {a parameter file without the 1 MHz range's values fails} -body {
    set path [model_params short.txt {}]
    set channel [open $path r]
    set lines [lsearch -all -inline -not [split [read $channel] \n] {cv_x4 *}]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    model_pulse $path 0 1 4
} -returnCodes error -match glob -result {vvp *parameter 55 of 138 missing*}

finish
