source [file join [file dirname [info script]] synth.tcl]

namespace eval cases {
    variable out {}
    variable seed 12345
    variable pi [expr {acos(-1)}]
}

# deterministic uniform numbers in [0, 1)
proc cases::uniform {} {
    variable seed
    set seed [expr {(1664525*$seed + 1013904223) % 4294967296}]
    expr {$seed/4294967296.0}
}

proc cases::write {name header rows} {
    variable out
    set channel [open [file join $out $name] w]
    puts $channel [join [lmap column $header {format " %-15s" $column}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {
            if {[filter::is_number $value]} {
                format " %.8e" $value
            } else {
                format " %-15s" $value
            }
        }] ""]
    }
    close $channel
}

# like ngspice's ac dec 100 10k 50meg
proc cases::ac_grid {{low 1e4} {high 5e7} {per_decade 100}} {
    set count [expr {int(round(log10($high/$low)*$per_decade))}]
    set grid {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {$low*10.0**($k/double($per_decade))}]
    }
    return $grid
}

# time steps of nominal size step, each between 0.5 and 1.5 of it
proc cases::time_grid {stop step {marks {}}} {
    set grid {0.0}
    set t 0.0
    while {$t < $stop} {
        set t [expr {$t + $step*(0.5 + [cases::uniform])}]
        if {$t > $stop - 0.3*$step} {
            break
        }
        lappend grid $t
    }
    lappend grid $stop
    lsort -real -unique [concat $grid $marks]
}

proc cases::ladder_rows {elements edge grid {loss 0.0} {pole 0.0} {droop 0.0}} {
    set rows {}
    foreach f $grid {
        set w [expr {$f/$edge}]
        set g [expr {[ladder::gain_db $elements $w $loss $pole] + $droop*$w*$w}]
        lappend rows [list $f $g]
    }
    return $rows
}

proc cases::offset {rows db {above 0.0}} {
    lmap row $rows {
        lassign $row f g
        list $f [expr {$f > $above ? $g + $db : $g}]
    }
}

proc cases::ac {elements} {
    set grid [cases::ac_grid]
    set header {frequency gdb}
    set proto4 [cases::ladder_rows $elements 4e6 $grid]
    set proto2 [cases::ladder_rows $elements 2e6 $grid]
    cases::write proto_4mhz.txt $header $proto4
    cases::write proto_2mhz.txt $header $proto2
    cases::write proto_1mhz.txt $header [cases::ladder_rows $elements 1e6 $grid]

    # edges moved by +5% and -8% for the drift measurement
    cases::write proto_4p2mhz.txt $header [cases::ladder_rows $elements 4.2e6 $grid]
    cases::write proto_1p84mhz.txt $header [cases::ladder_rows $elements 1.84e6 $grid]

    # node loss g = G/gm stepped across the point where the last minimum goes
    foreach inverse {0 200 100 80 60 40 30} {
        set loss [expr {$inverse ? 1.0/$inverse : 0.0}]
        cases::write loss_$inverse.txt $header [cases::ladder_rows $elements 4e6 $grid $loss]
    }
    cases::write droop_4mhz.txt $header [cases::ladder_rows $elements 4e6 $grid 0.0 0.0 -1.5]
    cases::write inpole_4mhz.txt $header [cases::ladder_rows $elements 4e6 $grid 0.0 10.0]

    # garbled
    set rows $proto4
    lset rows 100 1 nan
    cases::write ac_nan.txt $header $rows
    cases::write ac_vdb.txt {frequency vdb} $proto4
    cases::write ac_from20k.txt $header [lrange $proto4 30 end]
    cases::write ac_to30m.txt $header [lrange $proto4 0 347]
    set rows $proto4
    lset rows 200 [lindex $proto4 201]
    lset rows 201 [lindex $proto4 200]
    cases::write ac_nonmono.txt $header $rows
    cases::write ac_flat.txt $header [lmap row $proto4 {list [lindex $row 0] -6.0}]
    set channel [open [file join $cases::out ac_ragged.txt] w]
    puts $channel " frequency       gdb"
    foreach row [lrange $proto4 0 99] {
        puts $channel [format " % .8e % .8e" {*}$row]
    }
    puts $channel [format " % .8e" [lindex $proto4 100 0]]
    close $channel
    cases::write ac_empty.txt $header {}

    # common-mode steps: flat offsets, an edge moved 1%, a stopband-only change
    foreach {name db} {up25 0.25 dn10 -0.10 up10 0.10 dn25 -0.25} {
        cases::write cm_hi_$name.txt $header [cases::offset $proto4 $db]
    }
    foreach {name db} {up05 0.05 dn05 -0.05 up40 0.40 dn40 -0.40} {
        cases::write cm_lo_$name.txt $header [cases::offset $proto2 $db]
    }
    cases::write cm_hi_shift.txt $header [cases::ladder_rows $elements 4.04e6 $grid]
    cases::write cm_hi_stop.txt $header [cases::offset $proto4 3.0 4.8e6]
}

proc cases::pole {} {
    set grid [cases::ac_grid 1e5 1e9 40]
    foreach {name pole} {50mhz 50e6 20mhz 20e6 none 1e11} {
        set rows [lmap f $grid {
            list $f [expr {-6.0206 - 10.0*log10(1.0 + ($f/$pole)**2)}]
        }]
        cases::write pole_$name.txt {frequency gdb} $rows
    }
}

proc cases::sines {t terms} {
    variable pi
    set value 0.0
    foreach {amplitude f phase} $terms {
        set value [expr {$value + $amplitude*sin(2*$pi*$f*$t + $phase)}]
    }
    return $value
}

# 1 MHz, fundamental 50 mV; a fast start-up transient ends well before 1 us
proc cases::hd3 {} {
    set grid [cases::time_grid 3e-6 1e-8]
    foreach {name hd2 hd3} {hd3_50.txt -60 -50 hd3_swap.txt -50 -60} {
        set a2 [expr {0.05*10**($hd2/20.0)}]
        set a3 [expr {0.05*10**($hd3/20.0)}]
        set a5 [expr {0.05*10**(-70/20.0)}]
        set terms [list 0.05 1e6 0.3 $a2 2e6 1.1 $a3 3e6 -0.7 $a5 5e6 0.2]
        set rows [lmap t $grid {
            list $t [expr {0.002 + 0.03*exp(-$t/5e-8) + [cases::sines $t $terms]}]
        }]
        cases::write $name {time vd} $rows
    }
    set clean [lmap t $grid {list $t [cases::sines $t {0.05 1e6 0.0}]}]
    set rows $clean
    lset rows 150 1 -nan
    cases::write hd3_nan.txt {time vd} $rows
    cases::write hd3_short.txt {time vd} [lrange $clean 0 170]
    set rows $clean
    lset rows 120 0 [lindex $clean 118 0]
    cases::write hd3_nonmono.txt {time vd} $rows
}

# two tones at 100 mV; the filter passes 1 MHz at 0.5 and rejects the
# upper tone by the given dB
proc cases::tone {} {
    set grid [cases::time_grid 1.6e-6 5e-9]
    foreach {upper rejection} {8e6 46 8e6 50 4e6 46 4e6 50} {
        set g2 [expr {0.5*10**(-$rejection/20.0)}]
        set input [list 0.1 1e6 0.0 0.1 $upper 0.5]
        set output [list 0.05 1e6 -0.4 [expr {0.1*$g2}] $upper -1.5]
        set rows [lmap t $grid {
            list $t [expr {0.001 + 0.02*exp(-$t/3e-8) + [cases::sines $t $output]}] [cases::sines $t $input]
        }]
        cases::write tone_[expr {int($upper/1e6)}]m_$rejection.txt {time vd vin} $rows
    }
    cases::write tone_novin.txt {time vd} [lmap row $rows {lrange $row 0 1}]

    # the upper tone as the tone deck writes it, and a garbled one
    foreach {name text} {tone_f2_8m.txt 8000000 tone_f2_4m.txt 4e+06 tone_f2_bad.txt 8MHz} {
        set channel [open [file join $cases::out $name] w]
        puts $channel $text
        close $channel
    }
}

# rail rising with a 4 us time constant from t0 = 1 us; the supply ramps to
# 1.8 V over 10 us from t0, and ready rises from 50.0 to 50.2 us
proc cases::startup {} {
    set grid [cases::time_grid 60e-6 2e-7 {10e-6 10.2e-6 40e-6 40.1e-6 40.2e-6 40.3e-6 40.4e-6 40.5e-6 40.6e-6 40.7e-6 40.8e-6 40.9e-6 41e-6 50e-6 50.2e-6 55e-6 55.2e-6}]
    set clean {}
    set glitch {}
    set never {}
    set early {}
    set low {}
    set drop {}
    foreach t $grid {
        set x [expr {max(0.0, $t - 1e-6)}]
        set rail [expr {1.2*(1.0 - exp(-$x/4e-6))}]
        set current [expr {0.45e-3 + 0.3e-3*exp(-$x/5e-6)}]
        set dip [expr {0.06*1.2*max(0.0, 1.0 - abs($t - 40.5e-6)/0.5e-6)}]
        set supply [expr {1.8*min(1.0, $x/10e-6)}]
        set ready [expr {$supply*min(1.0, max(0.0, ($t - 50e-6)/0.2e-6))}]
        set soon [expr {$supply*min(1.0, max(0.0, ($t - 10e-6)/0.2e-6))}]
        set brief [expr {$t < 55.1e-6 ? $ready : $supply*max(0.0, 1.0 - ($t - 55e-6)/0.2e-6)}]
        lappend clean [list $t $rail $current $ready $supply]
        lappend glitch [list $t [expr {$rail - $dip}] $current $ready $supply]
        lappend never [list $t [expr {1.2*$x/100e-6}] $current $ready $supply]
        lappend early [list $t $rail $current $soon $supply]
        lappend low [list $t $rail $current 0.0 $supply]
        lappend drop [list $t $rail $current $brief $supply]
    }
    set header {time vddi idd ready vdd}
    cases::write startup_exp.txt $header $clean
    cases::write startup_glitch.txt $header $glitch
    cases::write startup_never.txt $header $never
    cases::write startup_noidd.txt {time vddi ready vdd} [lmap row $clean {lreplace $row 2 2}]
    cases::write startup_noready_column.txt {time vddi idd} [lmap row $clean {lrange $row 0 2}]
    cases::write startup_early.txt $header $early
    cases::write startup_noready.txt $header $low
    cases::write startup_drop.txt $header $drop
    cases::write startup_highfirst.txt $header [lmap row $clean {lreplace $row 3 3 [lindex $row 4]}]
    cases::write startup_offset.txt $header [lmap row $clean {
        lreplace $row 3 4 [expr {[lindex $row 3] - 1e-6}] [expr {[lindex $row 4] - 1e-5}]
    }]
}

# rail under an input burst from t0 = 5 us: a 1.2 V rail with 2 mV of
# ripple at 2 MHz, which a 1 us mean removes, and an excursion after t0
proc cases::burst {} {
    variable pi
    set grid [cases::time_grid 45e-6 5e-8 {5e-6 5.000001e-6}]
    set names {exp dip bumps_up bumps_dn shift never}
    foreach name $names {
        set rows($name) {}
    }
    foreach t $grid {
        set x [expr {max(0.0, $t - 5e-6)}]
        set base [expr {1.2 + 2e-3*sin(2*$pi*2e6*$t)}]
        set decay [expr {$t > 5e-6 ? 10e-3*exp(-$x/2e-6) : 0.0}]
        # triangles 2 us wide each side, 6 mV at 10 us and 9 mV at 20 us
        set first [expr {max(0.0, 1.0 - abs($t - 10e-6)/2e-6)}]
        set second [expr {max(0.0, 1.0 - abs($t - 20e-6)/2e-6)}]
        lappend rows(exp) [list $t [expr {$base + $decay}]]
        lappend rows(dip) [list $t [expr {$base - $decay}]]
        lappend rows(bumps_up) [list $t [expr {$base + 6e-3*$first - 9e-3*$second}]]
        lappend rows(bumps_dn) [list $t [expr {$base - 9e-3*$first + 6e-3*$second}]]
        lappend rows(shift) [list $t [expr {$base + 5e-3*(1.0 - exp(-$x/2e-6))}]]
        lappend rows(never) [list $t [expr {$base + 40e-3*$x/40e-6}]]
    }
    foreach name $names {
        cases::write burst_$name.txt {time vddi} $rows($name)
    }
    set short [lmap row $rows(exp) {
        if {[lindex $row 0] > 8e-6} break
        set row
    }]
    cases::write burst_short.txt {time vddi} $short
}

proc cases::noise {} {
    set grid [cases::ac_grid 1e3 1e8 20]
    set flat [lmap f $grid {list $f 1e-8}]
    cases::write noise_flat.txt {frequency onoise_spectrum} $flat
    cases::write noise_slope.txt {frequency onoise_spectrum} [lmap f $grid {
        list $f [expr {1e-8*sqrt(1.0 + $f/1e6)}]
    }]
    cases::write noise_short.txt {frequency onoise_spectrum} [lrange $flat 0 68]
    cases::write noise_other.txt {frequency inoise_spectrum} $flat
}

# probe data of a loop solved as a circuit: the load side of the break has
# conductance gin, the driver is a Thevenin source -H(s) v(x) behind 1/gth,
# and a coupling admittance yc bridges the break
proc cases::probe {f h gin gth yc {reversed 0}} {
    set y11 [list [expr {$gin + $yc}] 0.0]
    set y12 [list [expr {-$yc}] 0.0]
    set y21 [cx::sub [cx::scale $h $gth] [list $yc 0.0]]
    set y22 [list [expr {$gth + $yc}] 0.0]
    if {$reversed} {
        lassign [list $y22 $y21 $y12 $y11] y11 y12 y21 y22
    }
    set sum [cx::add [cx::add $y11 $y12] [cx::add $y21 $y22]]

    # voltage run: v(x) - v(y) = 1, no current injected
    set vv [cx::div [cx::add $y12 $y22] $sum]
    # current run: 1 A into x, v(x) = v(y); ii = current from x into y
    set vx [cx::div {1.0 0.0} $sum]
    set ii [cx::mul [cx::add $y21 $y22] $vx]
    list $f {*}$vv {*}$ii
}

proc cases::poles {f gain corners} {
    set h [list $gain 0.0]
    foreach corner $corners {
        set h [cx::div $h [list 1.0 [expr {$f/$corner}]]]
    }
    return $h
}

proc cases::loop {} {
    set grid [cases::ac_grid 1.0 1e9 20]
    set header {frequency vv_re vv_im ii_re ii_im}
    set one [lmap f $grid {cases::probe $f [cases::poles $f 100.0 {1e3}] 0.0 1e-3 1e-4}]
    cases::write loop_1pole.txt $header $one
    cases::write loop_2pole.txt $header [lmap f $grid {
        cases::probe $f [cases::poles $f 1000.0 {1e3 1e6}] 0.0 1e-3 0.0
    }]
    cases::write loop_3pole.txt $header [lmap f $grid {
        cases::probe $f [cases::poles $f 8.0 {1e5 1e5 1e5}] 1e-3 1e-3 2e-4
    }]
    cases::write loop_weak.txt $header [lmap f $grid {
        cases::probe $f [cases::poles $f 0.5 {1e3}] 0.0 1e-3 0.0
    }]
    cases::write loop_short.txt $header [lrange $one 0 120]
    cases::write loop_reversed.txt $header [lmap f $grid {
        cases::probe $f [cases::poles $f 100.0 {1e3}] 0.0 1e-3 1e-4 1
    }]
    cases::write loop_noii.txt {frequency vv_re vv_im ii_re} [lmap row $one {lrange $row 0 3}]
}

proc cases::text {name text} {
    variable out
    set channel [open [file join $out $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc cases::values {name rows} {
    cases::text $name [join [concat [list row,where,value,unit,netlist] $rows] \n]\n
}

# a configuration with its limits, decks, runs' values and a document, for
# scripts/datasheet.tcl; the worst of each row is in the middle of its values,
# and edge at ss_cold and ripple at 85 C lie outside their rows' corners and
# conditions
proc cases::datasheet {} {
    cases::text ds_limits.toml [join {
        {kind = "models"}
        {}
        {# two-sided, typical only}
        {[[spec]]}
        {name = "edge"}
        {figure = "ac.edge_mhz"}
        {min = 3.80}
        {max = 4.20}
        {unit = "MHz"}
        {about = "Edge, typical"}
        {corners = ["tt"]}
        {reason = "typical only"}
        {}
        {[[spec]]}
        {name = "ripple"}
        {figure = "ac.ripple_db"   # a comment}
        {max = 1.0}
        {unit = "dB"}
        {about = "Ripple"}
        {}
        {[[spec]]}
        {name = "stop"}
        {figure = "ac.stop_db"}
        {min = 40}
        {unit = "dB"}
        {about = "Stopband"}
        {}
        {[[spec]]}
        {name = "model_edge"}
        {figure = "model.edge_error_pct"}
        {max = 3}
        {unit = "%"}
        {about = "Model edge error"}
        {}
        {[[spec]]}
        {name = "logic_bench"}
        {figure = "logic.bench_failures"}
        {max = 0}
        {about = "Logic bench"}
        {}
        {[[spec]]}
        {name = "noise"}
        {figure = "ac.noise_uv"}
        {max = 150}
        {unit = "uV"}
        {about = "Noise, # not a comment"}
        {stretch = true}
    } \n]\n
    cases::text ds_config.toml [join {
        {include = "ds_limits.toml"}
        {}
        {[[cell]]}
        {name = "core"}
        {layout = "core.gds"}
        {schematic = "core.spice"}
        {}
        {[[cell]]}
        {name = "unit"}
        {schematic = "unit.spice"}
        {}
        {[[bench]]}
        {name = "ac"}
        {deck = "ds_deck.sp"}
        {}
        {[[bench]]}
        {name = "unit"}
        {deck = "ds_unit.sp"}
        {}
        {[[spec]]}
        {name = "unit_gain"}
        {figure = "unit.gain_pct"}
        {max = 2}
        {unit = "%"}
        {about = "Unit gain error"}
        {at = { vdd = [1.62, 1.98], temp = [-40, 85] }}
    } \n]\n
    cases::text ds_config_garbled.toml "include = \"ds_limits.toml\"\n\n\[\[spec\]\]\nname \"unit_gain\"\n"
    cases::text ds_deck.sp [join {
        {ds_deck: the filter, whose top level holds the drawn core}
        {.include $ROOT/ds_top.spice}
        {xdut in out vdd 0 top}
        {vsup vdd 0 1.8}
        {.end}
    } \n]\n
    cases::text ds_top.spice [join {
        {.subckt top in out vdd vss}
        {xcore in mid vdd vss core}
        {xladder mid out vdd vss}
        {+ ladder}
        {.ends}
        {.subckt ladder a b vdd vss}
        {xu a b vdd vss unit w=1}
        {.ends}
    } \n]\n
    cases::text ds_unit.sp [join {
        {ds_unit: one unit alone}
        {.include $ROOT/ds_top.spice}
        {xu in out vdd 0 unit}
        {.end}
    } \n]\n
    cases::text ds_pending "ds_config:spec:model_edge     the model is not built yet\n"

    set rows {
        edge,tt,3.95,MHz,schematic
        {edge,tt sample 1,3.85,MHz,schematic}
        {edge,tt sample 2,4.18,MHz,schematic}
        {edge,tt sample 3,3.97,MHz,schematic}
        edge,ss_cold,5.30,MHz,schematic
        ripple,tt,0.6,dB,schematic
        ripple,ss_cold,0.9,dB,schematic
        ripple,ff_hot,0.3,dB,schematic
        {ripple,tt temp=85.0 vdd=1.62,0.95,dB,schematic}
        stop,tt,45,dB,schematic
        stop,ss_cold,42.5,dB,schematic
        stop,ff_hot,44,dB,schematic
        noise,ff_hot,159,uV,schematic
        noise,tt,120,uV,schematic
        {unit_gain,tt temp=-40.0 vdd=1.62,1.5,%,schematic}
        {unit_gain,tt temp=85.0 vdd=1.98,-0.5,%,schematic}
    }
    cases::values ds_values.csv $rows
    cases::values ds_values_swap.csv [lreverse $rows]
    cases::values ds_values_nan.csv {edge,tt,3.95,MHz,schematic ripple,tt,nan,dB,schematic}
    cases::values ds_values_short.csv {edge,tt,3.95,MHz,schematic ripple,tt,0.6,dB}
    cases::values ds_values_unknown.csv {edge,tt,3.95,MHz,schematic gain,tt,0.6,dB,schematic}
    cases::text ds_values_header.csv "row,value,where,unit,netlist\nedge,3.95,tt,MHz,schematic\n"
    cases::values ds_values_empty.csv {}

    cases::text ds_doc.md [join {
        {# Datasheet}
        {}
        {Text before.}
        {}
        {<!-- results: generated by scripts/datasheet.tcl -->}
        {old table}
        {<!-- end of results -->}
        {}
        {Text after.}
    } \n]\n
    cases::text ds_doc_nomarker.md "# Datasheet\n\nNo section.\n"
}

# signoff's outputs of the datasheet's runs, for scripts/plots.py: edges at
# three corners, edges at tt over supply and temperature (4 % above 1.8 V,
# 27 C at -40 C, and 1 % more for each 0.18 V of supply), an HD3 sweep from
# the model and a start-up with its ready column
proc cases::plots {} {
    cases::values ds_values_corners.csv {
        edge_hi,tt,4.0,MHz,schematic edge_hi,ss_cold,5.3,MHz,schematic edge_hi,ff_hot,3.0,MHz,schematic
        edge_lo,tt,2.0,MHz,schematic edge_lo,ss_cold,2.65,MHz,schematic edge_lo,ff_hot,1.5,MHz,schematic
        edge_vlo,tt,1.0,MHz,schematic edge_vlo,ss_cold,1.33,MHz,schematic edge_vlo,ff_hot,0.75,MHz,schematic
    }
    set rows {}
    foreach span {hi lo vlo} nominal {4.0 2.0 1.0} {
        foreach vdd {1.62 1.8 1.98} {
            foreach temp {-40.0 27.0 85.0} {
                set drift [expr {-0.04*($temp - 27.0)/67.0 + ($vdd - 1.8)*0.01/0.18}]
                lappend rows [format "edge_%s,tt temp=%s vdd=%s,%.6g,MHz,schematic" $span $temp $vdd \
                    [expr {$nominal*(1.0 + $drift)}]]
            }
        }
    }
    cases::values ds_values_temp.csv $rows
    cases::values ds_values_temp_short.csv [lsearch -all -inline -not $rows {*temp=85.0*}]

    cases::text ds_hd3_amplitude.csv "amplitude_mvpp,hd3_dbc\n50,-80\n100,-68\n150,-61\n250,-51\n400,-43\n"
    cases::text ds_hd3_header.csv "amplitude,hd3\n50,-80\n100,-68\n"

    # supply-rejection curves: a flat rail at -25 dB and an output at -90 dB,
    # a sample whose output rises to -45 dB at 1 MHz, one at -50 dB at 100 kHz,
    # and a sweep on another grid
    set grid [lmap k [lsearch -all [lrepeat 61 x] x] {expr {1e4*10**($k/20.0)}}]
    cases::write ds_psrr_flat.txt {frequency out_db vddi_db} [lmap f $grid {list $f -90.0 -25.0}]
    cases::write ds_psrr_peak1m.txt {frequency out_db vddi_db} [lmap f $grid {
        list $f [expr {abs($f - 1e6) < 1 ? -45.0 : -90.0}] -25.0}]
    cases::write ds_psrr_peak100k.txt {frequency out_db vddi_db} [lmap f $grid {
        list $f [expr {abs($f - 1e5) < 1 ? -50.0 : -90.0}] -25.0}]
    cases::write ds_psrr_grid.txt {frequency out_db vddi_db} [lmap f [lrange $grid 1 end] {list $f -90.0 -25.0}]

    set grid [cases::time_grid 60e-6 2e-7]
    cases::write startup_ready.txt {time vddi idd ready} [lmap t $grid {
        set x [expr {max(0.0, $t - 1e-6)}]
        list $t [expr {1.2*(1.0 - exp(-$x/4e-6))}] [expr {0.45e-3 + 0.3e-3*exp(-$x/5e-6)}] \
            [expr {$t > 45e-6 ? 1.8 : 0.0}]
    }]
}

# the model bench's inputs: pulse responses of a first-order low-pass with a
# known edge, a large-signal table with known terms, and a block log and a
# filter log with round values
proc cases::first_order {edge step samples} {
    variable pi
    set w [expr {2*$pi*$edge/0.935*$step}]
    set b [expr {2.0 - cos($w)}]
    set a [expr {$b - sqrt($b*$b - 1.0)}]
    set rows {}
    set y 0.0
    for {set n 0} {$n < $samples} {incr n} {
        set t [expr {$n*$step}]
        set u [expr {0.1*exp(-0.5*(($t - 20e-9)/3e-9)**2)}]
        set y [expr {$a*$y + (1.0 - $a)*$u}]
        lappend rows [list $t $u $y]
    }
    return $rows
}

proc cases::model {} {
    variable out
    variable pi
    set header {time vsig vout}
    set rc [cases::first_order 4e6 2e-9 1500]
    cases::write model_pulse_4mhz.txt $header $rc
    cases::write model_pulse_2mhz.txt $header [cases::first_order 2e6 4e-9 1500]
    cases::write model_pulse_cut.txt $header [lrange $rc 0 149]
    set rows $rc
    lset rows 500 0 [expr {[lindex $rows 500 0] + 0.5e-9}]
    cases::write model_pulse_uneven.txt $header $rows
    set rows $rc
    lset rows 300 2 nan
    cases::write model_pulse_nan.txt $header $rows

    set rows {}
    for {set k -30} {$k <= 30} {incr k} {
        set v [expr {0.005*$k}]
        lappend rows [list $v \
            [expr {1e-4*$v + 2e-6*$v**2 + 3e-4*$v**3 + 1.2e-3*$v**5}] \
            [expr {1.1e-4*$v + 2.4e-4*$v**3 + 1.6e-3*$v**5}]]
    }
    cases::write model_dc.txt {v-sweep gmcell_i gmin_i} $rows

    set lines {
        "y_gfi = 0 3e-13" "y_gfo = -1e-4 6e-14" "y_gri = 0 2e-15" "y_gro = 2e-06 3e-14"
        "y_mfi = 0 7e-14" "y_mfo = -0.00011 1.2e-14" "y_mri = 0 1e-15" "y_mro = 2e-06 1.5e-14"
        "y_q = 2e-07 8e-13" "y_x = -9e-07 8.3e-13" "y_cf = 0 8e-14" "y_cn = -1e-06 2.3e-13"
        "y_td = 1.5e-05 4e-14" "y_mci = 0 7e-14" "y_tc = 0.0009 -1e-10"
        "y_mxo_down = -0.000109 1.2e-14" "y_mxo_up = -0.0001112 1.2e-14"
        "gm_rail_down = -9.825e-05 -0.000108" "gm_rail_up = -0.00010175 -0.000112"
        "gm_cm_down = -9.95e-05" "gm_cm_up = -0.0001005"
        "y_u0fi = 0 3e-13" "y_u0fo = -1e-4 6e-14" "y_u0ri = 0 2e-15" "y_u0ro = 2e-06 3e-14"
        "y_u1fi = 0 3e-13" "y_u1fo = -1e-4 6e-14" "y_u1ri = 0 2e-15" "y_u1ro = 2e-06 3e-14"
        "y_u2fi = 1e-9 2.9e-13" "y_u2fo = -0.99e-4 1.2e-13" "y_u2ri = 0 3e-15" "y_u2ro = 2e-06 3e-14"
    }
    set diagonal {1 4e-12 2 3.2e-12 3 8e-12 4 2.2e-12 5 3.3e-12}
    set floating {13 6e-13 31 6e-13 35 1.75e-12 53 1.75e-12}
    foreach range {0 1 2} {
        set scale [lindex {1.0 2.0 4.0} $range]
        for {set k 1} {$k <= 5} {incr k} {
            for {set j 1} {$j <= 5} {incr j} {
                if {$j == $k} {
                    set y [list [expr {$range*1e-8}] [expr {$scale*[dict get $diagonal $j]}]]
                } elseif {[dict exists $floating $j$k]} {
                    set y [list 0 [expr {-$scale*[dict get $floating $j$k]}]]
                } else {
                    set y {0 0}
                }
                lappend lines "y_net${range}_$j$k = [join $y]"
            }
        }
    }
    set channel [open [file join $out model_blocks_log.txt] w]
    puts $channel "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    puts $channel [join $lines \n]
    close $channel

    # even-order currents with known terms of order 2, and odd terms that the
    # fit must leave out
    set rows {}
    for {set k -30} {$k <= 30} {incr k} {
        set v [expr {0.005*$k}]
        set row [list $v]
        foreach {k2 k1 k0} {1.4e-6 1e-7 0 4.8e-4 0 3e-5 1.8e-6 0 2e-7 6.2e-4 2e-6 3.1e-5
                -2.7e-5 0 0 1.8e-4 0 8.6e-6 -2.6e-5 0 0 1.9e-4 0 8.8e-6 -1.1e-5 0 4e-5} {
            lappend row [expr {$k0 + $k1*$v + $k2*$v**2 + 3e-3*$k2*$v**3 + 2.0*$k2*$v**4}]
        }
        lappend rows $row
    }
    cases::write model_even.txt {v-sweep gmcell_cm gmcell_sup gmin_cm gmin_sup quad_cm quad_sup
        quadx_cm quadx_sup cmterm_sup} $rows

    # impedances at 2 MHz of an admittance with the rail (port 0) at 4 mS and
    # 70 pF, each node at 60 uS and 3 pF, and the rail driving v1's common
    # mode at -25 uS: z = y^-1, one run a column
    set w [expr {2*$pi*2e6}]
    set rail [list 4e-3 [expr {$w*70e-12}]]
    set node [list 6e-5 [expr {$w*3e-12}]]
    set lines {}
    foreach port {r v1 x2 v3 x4 v5} column {0 1 2 3 4 5} {
        set z {}
        foreach row {0 1 2 3 4 5} {
            if {$row == $column} {
                set value [cx::div {1.0 0.0} [expr {$row == 0 ? $rail : $node}]]
            } elseif {$row == 1 && $column == 0} {
                set value [cx::div {2.5e-5 0.0} [cx::mul $rail $node]]
            } else {
                set value {0 0}
            }
            lappend z {*}[lmap x $value {format %.10e $x}]
        }
        lappend lines "z_$port = [join $z]"
    }

    set channel [open [file join $out model_filter_log.txt] w]
    puts $channel "op1 = 0 0 1.17 0.56 0.6 0.561"
    puts $channel "op2 = 1 0 1.172 0.562 0.602 0.563"
    puts $channel "op3 = 1 1 1.174 0.564 0.604 0.565"
    puts $channel [join $lines \n]
    close $channel

    # a ladder with the ports of three ranges: its cells, a base capacitor
    # pair a node, c2 and c4, and a bank a and a bank b unit on x2
    cases::text model_ladder.spice [join {
        "* ladder of three ranges for the model's tests"
        ".subckt ladder inp inn outp outn v1p v1n vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss"
        "xterm inp inn vddi vss cmterm"
        "xota1 inp inn v1p v1n vddi vss gmin"
        "xota3a v1p v1n x2p x2n vddi vss gmcell"
        "xota3b v3p v3n x2n x2p vddi vss gmcell"
        "xota4a x2p x2n v1n v1p vddi vss gmcell"
        "xota4b x2p x2n v3p v3n vddi vss gmcell"
        "xota5a v3p v3n x4p x4n vddi vss gmcell"
        "xota5b outp outn x4n x4p vddi vss gmcell"
        "xota6a x4p x4n v3n v3p vddi vss gmcell"
        "xota6b x4p x4n outp outn vddi vss gmcell"
        "xcm1 v1p v1n vddi vss cmquad"
        "xcm2 x2p x2n vddi vss cmquadx"
        "xcm3 v3p v3n vddi vss cmquadx"
        "xcm4 x4p x4n vddi vss cmquadx"
        "xcm5 outp outn vddi vss cmquad"
        "xcx2 x2p x2n conn connb vddi vss cancel"
        "xcx3 v3p v3n conn connb vddi vss cancel"
        "xcx4 x4p x4n conn connb vddi vss cancel"
        "xc1a v1p v1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
        "xcl2a x2p x2n sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
        "xc3a v3p v3n sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
        "xcl4a x4p x4n sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
        "xc5a outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
        "xc2p v1p v3p sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
        "xc2n v3n v1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
        "xc4p v3p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
        "xc4n outn v3n sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
        "xbl2u1 x2p x2n bl2t1 bl2b1 vcm conn connb park parkb vdd vss capsw"
        "xbl2c1a bl2t1 bl2b1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20"
        "xvl2u1 x2p x2n vl2t1 vl2b1 vcm connv connvb parkv parkvb vdd vss capsw"
        "xvl2c1a vl2t1 vl2b1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28"
        ".ends"
    } \n]\n
}

proc cases::main {argv} {
    variable out
    set root [file dirname [file dirname [file normalize [info script]]]]
    set out [file join $root tests cases]
    foreach {option value} $argv {
        if {$option ne "-out"} {
            error "unknown option $option (known: -out)"
        }
        set out $value
    }
    file mkdir $out
    set elements [ladder::elements [synth::elements]]
    cases::ac $elements
    cases::pole
    cases::hd3
    cases::tone
    cases::startup
    cases::burst
    cases::noise
    cases::loop
    cases::datasheet
    cases::plots
    cases::model
}

filter::main {cases::main $::argv}
