source [file join [file dirname [info script]] model_lib.tcl]

# the model bench: the whole filter's operating point and AC response, the
# blocks at that operating point, then the model in Icarus from their figures
proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# a deck for this run: title, the corner's header and netlist, the body
proc model::deck {name title body} {
    set header [model::read_text [model::environment SIGNOFF_HEADER]]
    set netlist [model::environment SIGNOFF_NETLIST]
    set path [file join [model::environment SIGNOFF_DIR] $name]
    set channel [open $path w]
    puts $channel $title
    puts $channel [string trimright $header]
    puts $channel ".include $netlist"
    puts -nonewline $channel $body
    close $channel
    return $path
}

# stderr goes to a file of its own: ngspice's unbuffered notes (gmin stepping)
# would otherwise land inside the buffered "name = values" lines of stdout
proc model::ngspice {deck} {
    set log [file rootname $deck].log
    set notes [file rootname $deck].err
    if {[catch {exec ngspice -b $deck > $log 2> $notes} message]} {
        error "[file tail $deck]: ngspice failed ($message), see $log and $notes"
    }
    foreach path [list $log $notes] {
        foreach line [split [model::read_text $path] \n] {
            if {[regexp -nocase {^\s*error\M|fatal|singular matrix|timestep too small|cannot open shared library} $line]} {
                error "[file tail $deck]: $line"
            }
        }
    }
    return $log
}

filter::main {
    set root [pwd]
    set dir [model::environment SIGNOFF_DIR]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    cd $dir

    # the whole filter: tb/ac.sp with the probed ladder, its probes at rest,
    # in its three ranges; each operating point's range pins, rail, vcm,
    # input and ladder-node common modes; then the rail and the nodes' common
    # mode driven in turn at twice the tone in the 4 MHz range
    lassign [model::deck_text [file join $root tb ac.sp] $root] title body
    set channel [open ladder_probe.spice w]
    puts $channel [model::probed_ladder [model::read_text [file join $root spice ladder.spice]]]
    close $channel
    set include ".include [file join $root spice ladder.spice]"
    set at [string first "$include\n" $body]
    if {$at < 0} {
        error "ac.sp has no '$include' line"
    }
    set body [string replace $body $at [expr {$at + [string length $include] - 1}] ".include ladder_probe.spice"]
    # an op ahead of each of ac.sp's sweeps keeps its operating point as a plot
    # (op1 to op3), which the bench itself does without
    if {[regsub -all -line {^ac } $body "op\nac " body] != 3} {
        error "ac.sp does not have three ac sweeps"
    }
    if {[string first ac_vlo.txt $body] < 0} {
        error "ac.sp writes no ac_vlo.txt"
    }
    append body {
.control
foreach plot op1 op2 op3
  let lo = {$plot}.v(range_lo) gt {$plot}.v(vdd)/2
  let vlo = {$plot}.v(range_vlo) gt {$plot}.v(vdd)/2
  let vddi = {$plot}.v(xdut.vddi)
  let vcm = {$plot}.v(vcm)
  let vin = ({$plot}.v(inp) + {$plot}.v(inn))/2
  let vnode = ({$plot}.v(xdut.v1p) + {$plot}.v(xdut.v1n) + {$plot}.v(xdut.xladder.x2p) + {$plot}.v(xdut.xladder.x2n) + {$plot}.v(xdut.xladder.v3p) + {$plot}.v(xdut.xladder.v3n) + {$plot}.v(xdut.xladder.x4p) + {$plot}.v(xdut.xladder.x4n) + {$plot}.v(outp) + {$plot}.v(outn))/10
  echo "{$plot} = $&lo $&vlo $&vddi $&vcm $&vin $&vnode"
end
.endc
}
    # back to the 4 MHz range, whose operating point the probes' runs take,
    # by the fixture's range sources: a reset would load the whole filter again
    append body ".control\noption klu\nalter vrange dc = 0\nalter vrangev dc = 0\n.endc\n" \
        [model::probe_control] "\n.end\n"
    set log [model::ngspice [model::deck filter.sp $title $body]]
    set values [model::read_log $log]
    lassign [model::operating_point $values 0] vddi vcm vin vnode
    lassign [model::operating_point $values 1] vddi_lo
    lassign [model::operating_point $values 2] vddi_vlo
    set transistor {}
    foreach range $model::ranges {
        dict set transistor $range [filter::ac_figures [file join $dir ac_$range.txt]]
    }

    # the blocks at the 4 MHz range's operating point, with the ladder's
    # capacitor network and a gyrator cell with its input network
    set ladder [model::read_text [file join $root spice ladder.spice]]
    set channel [open ladder_caps.spice w]
    puts -nonewline $channel [model::capacitor_network $ladder]
    close $channel
    set channel [open gyrator_unit.spice w]
    puts -nonewline $channel [model::gyrator_unit $ladder]
    close $channel
    lassign [model::deck_text [file join $root tb model_blocks.sp] $root] title body
    if {![regsub -line {^\.param vddi_set=\S+ vnode_set=\S+ vin_set=\S+} $body \
            ".param vddi_set=$vddi vnode_set=$vnode vin_set=$vin" body]} {
        error "model_blocks.sp has no .param line for vddi_set, vnode_set and vin_set"
    }
    set log [model::ngspice [model::deck blocks.sp $title "$body\n.end\n"]]
    set table [filter::read_table [file join $dir model_dc.txt]]
    set dc [list [filter::scale $table] [filter::column $table gmcell_i] [filter::column $table gmin_i]]
    set instances [concat [model::ladder_instances $ladder] \
        [model::cell_instances [model::read_text [file join $root spice core.spice]] baregm_core]]
    set p [model::parameters [model::read_log $log] $dc $instances \
        [model::read_text [file join $root tb fixture.spice]]]
    set table [filter::read_table [file join $dir model_even.txt]]
    set even [list [filter::scale $table] [dict create {*}[concat {*}[lmap column \
        {gmcell_cm gmcell_sup gmin_cm gmin_sup quad_cm quad_sup quadx_cm quadx_sup cmterm_sup} {
            list $column [filter::column $table $column]}]]]]
    set p [dict merge $p [model::ripple_parameters [model::read_log $log] $even $values]]
    model::write_parameters model_params.txt $p

    # the model: pulse responses in each range, and with the mixer's common
    # mode 100 mV either way
    if {[catch {exec iverilog -g2012 -o model.vvp \
            [file join $root model baregm_model.sv] [file join $root model baregm_model_tb.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    set grid [model::log_grid 1e4 1e8 100]
    # range pins, step (ns), length (us), the pulse's sigma and centre (ns),
    # steps a sample: the step and the length follow the range's time
    # constants; the 1 MHz range keeps the 2 MHz range's pulse for its content
    # at 100 MHz, and every step for the sample rate
    set runs {hi {0 0 1 24 3 20 2} lo {1 0 2 48 6 40 2} vlo {0 1 4 96 6 40 1}}
    set figures {}
    foreach range $model::ranges {
        lassign [dict get $runs $range] lo vlo step stop sigma center every
        set gains {}
        foreach cm {0 0.1 -0.1} {
            set out pulse_${range}_$cm.txt
            model::vvp model.vvp +model_params=model_params.txt +model_step_ns=$step \
                +out=$out +stop_us=$stop +every=$every +range_lo=$lo +range_vlo=$vlo +cm=$cm \
                +pulse=0.1 +sigma_ns=$sigma +center_ns=$center
            lassign [filter::read_time $out {vsig vout}] time vsig vout
            set frequencies $grid
            if {$cm != 0} {
                set frequencies {}
                foreach f $grid {
                    if {$f <= 1.2*[dict get $figures $range fp]} {
                        lappend frequencies $f
                    }
                }
            }
            dict set gains $cm [list $frequencies [model::pulse_gain $time $vsig $vout $frequencies]]
            if {$cm == 0} {
                dict set figures $range [model::ac_figures {*}[dict get $gains 0]]
            }
        }
        set fp [dict get $figures $range fp]
        dict set figures $range cm [expr {max(
            [filter::gain_change [dict get $gains 0] [dict get $gains 0.1] $fp],
            [filter::gain_change [dict get $gains 0] [dict get $gains -0.1] $fp])}]
    }

    set error [model::edge_error [lmap range $model::ranges {
        list [dict get $figures $range fp] [dict get $transistor $range fp]}]]
    filter::emit edge_error_pct [lindex $error 0]
    foreach range $model::ranges value [lrange $error 1 end] {
        filter::emit edge_error_${range}_pct $value
    }
    foreach range $model::ranges {
        filter::emit edge_${range}_mhz [expr {[dict get $figures $range fp]/1e6}]
        filter::emit ripple_${range}_db [dict get $figures $range ripple]
        filter::emit stop_${range}_db [dict get $figures $range stop]
        filter::emit transistor_edge_${range}_mhz [expr {[dict get $transistor $range fp]/1e6}]
    }
    filter::emit cm_gain_change_db [tcl::mathfunc::max {*}[lmap range $model::ranges {
        dict get $figures $range cm}]]
    filter::emit gm_us [expr {1e6*[dict get $p gm]}]
    filter::emit gm1_us [expr {1e6*[dict get $p gm1]}]
    filter::emit node_loss_min [tcl::mathfunc::min {*}[lmap node {x2 v3 x4} {
        set g [dict get $p g_$node]
        expr {min($g, $g + [dict get $p gb_$node], $g + [dict get $p gv_$node])/[dict get $p gm]}}]]
    filter::emit vddi_v $vddi
    filter::emit vddi_lo_v $vddi_lo
    filter::emit vddi_vlo_v $vddi_vlo
}
