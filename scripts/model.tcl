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

proc model::ngspice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "[file tail $deck]: ngspice failed ($message), see $log"
    }
    foreach line [split [model::read_text $log] \n] {
        if {[regexp -nocase {^\s*error\M|fatal|singular matrix|timestep too small|cannot open shared library} $line]} {
            error "[file tail $deck]: $line"
        }
    }
    return $log
}

proc model::vvp {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} message]} {
        error "vvp $args: $message"
    }
    if {[regexp -nocase {fatal|error} $message]} {
        error "vvp $args: $message"
    }
}

filter::main {
    set root [pwd]
    set dir [model::environment SIGNOFF_DIR]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    cd $dir

    # the whole filter: tb/ac.sp with the probed ladder, its probes at rest;
    # each operating point's range (from the pin), rail, vcm, input and
    # ladder-node common modes; then the rail and the nodes' common mode driven
    # in turn at twice the tone in the 4 MHz range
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
    append body {
.control
foreach plot op1 op2
  let lo = {$plot}.v(range_lo) gt {$plot}.v(vdd)/2
  let vddi = {$plot}.v(xdut.vddi)
  let vcm = {$plot}.v(vcm)
  let vin = ({$plot}.v(inp) + {$plot}.v(inn))/2
  let vnode = ({$plot}.v(xdut.v1p) + {$plot}.v(xdut.v1n) + {$plot}.v(xdut.xladder.x2p) + {$plot}.v(xdut.xladder.x2n) + {$plot}.v(xdut.xladder.v3p) + {$plot}.v(xdut.xladder.v3n) + {$plot}.v(xdut.xladder.x4p) + {$plot}.v(xdut.xladder.x4n) + {$plot}.v(outp) + {$plot}.v(outn))/10
  echo "{$plot} = $&lo $&vddi $&vcm $&vin $&vnode"
end
.endc
}
    # back to the 4 MHz range, whose operating point the probes' runs take
    # (KLU, faster on the whole filter, after tb/ac.sp's own runs)
    append body ".control\noption klu\nalterparam rlo=0\nreset\n.endc\n" [model::probe_control] "\n.end\n"
    set log [model::ngspice [model::deck filter.sp $title $body]]
    set values [model::read_log $log]
    lassign [model::operating_point $values 0] vddi vcm vin vnode
    lassign [model::operating_point $values 1] vddi_lo
    set transistor [dict create \
        hi [filter::ac_figures [file join $dir ac_hi.txt]] \
        lo [filter::ac_figures [file join $dir ac_lo.txt]]]

    # the blocks at the 4 MHz range's operating point
    set channel [open ladder_caps.spice w]
    puts -nonewline $channel [model::capacitor_network [model::read_text [file join $root spice ladder.spice]]]
    close $channel
    lassign [model::deck_text [file join $root tb model_blocks.sp] $root] title body
    if {![regsub -line {^\.param vddi_set=\S+ vnode_set=\S+ vin_set=\S+} $body \
            ".param vddi_set=$vddi vnode_set=$vnode vin_set=$vin" body]} {
        error "model_blocks.sp has no .param line for vddi_set, vnode_set and vin_set"
    }
    set log [model::ngspice [model::deck blocks.sp $title "$body\n.end\n"]]
    set table [filter::read_table [file join $dir model_dc.txt]]
    set dc [list [filter::scale $table] [filter::column $table gmcell_i] [filter::column $table gmin_i]]
    set instances [concat \
        [model::cell_instances [model::read_text [file join $root spice ladder.spice]] ladder] \
        [model::cell_instances [model::read_text [file join $root spice core.spice]] baregm_core]]
    set p [model::parameters [model::read_log $log] $dc $instances \
        [model::read_text [file join $root tb fixture.spice]]]
    set table [filter::read_table [file join $dir model_even.txt]]
    set even [list [filter::scale $table] [dict create {*}[concat {*}[lmap column \
        {gmcell_cm gmcell_sup gmin_cm gmin_sup quad_cm quad_sup quadx_cm quadx_sup cmterm_sup} {
            list $column [filter::column $table $column]}]]]]
    set p [dict merge $p [model::ripple_parameters [model::read_log $log] $even $values]]
    model::write_parameters model_params.txt $p

    # the model: pulse responses in both ranges, and with the mixer's common
    # mode 100 mV either way
    if {[catch {exec iverilog -g2012 -o model.vvp \
            [file join $root model baregm_model.sv] [file join $root model baregm_model_tb.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    set grid [model::log_grid 1e4 1e8 100]
    set runs {hi {0 1 24 3 20} lo {1 2 48 6 40}}
    set figures {}
    foreach range {hi lo} {
        lassign [dict get $runs $range] lo step stop sigma center
        set gains {}
        foreach cm {0 0.1 -0.1} {
            set out pulse_${range}_$cm.txt
            model::vvp model.vvp +model_params=model_params.txt +model_step_ns=$step \
                +out=$out +stop_us=$stop +every=2 +range_lo=$lo +cm=$cm \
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

    set error [model::edge_error \
        [dict get $figures hi fp] [dict get $transistor hi fp] \
        [dict get $figures lo fp] [dict get $transistor lo fp]]
    filter::emit edge_error_pct [lindex $error 0]
    filter::emit edge_error_hi_pct [lindex $error 1]
    filter::emit edge_error_lo_pct [lindex $error 2]
    foreach range {hi lo} {
        filter::emit edge_${range}_mhz [expr {[dict get $figures $range fp]/1e6}]
        filter::emit ripple_${range}_db [dict get $figures $range ripple]
        filter::emit stop_${range}_db [dict get $figures $range stop]
        filter::emit transistor_edge_${range}_mhz [expr {[dict get $transistor $range fp]/1e6}]
    }
    filter::emit cm_gain_change_db [expr {max([dict get $figures hi cm], [dict get $figures lo cm])}]
    filter::emit gm_us [expr {1e6*[dict get $p gm]}]
    filter::emit gm1_us [expr {1e6*[dict get $p gm1]}]
    filter::emit node_loss_min [tcl::mathfunc::min {*}[lmap node {x2 v3 x4} {
        expr {min([dict get $p g_$node], [dict get $p g_$node] + [dict get $p gb_$node])/[dict get $p gm]}}]]
    filter::emit vddi_v $vddi
    filter::emit vddi_lo_v $vddi_lo
}
