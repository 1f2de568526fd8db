source [file join [file dirname [info script]] filter.tcl]

namespace eval model {
    variable cells {gmcell gmin cmquad cmquadx cancel cmterm}
    variable nodes {v1 x2 v3 x4 v5}
    variable node_nets {v1 {v1p v1n} x2 {x2p x2n} v3 {v3p v3n} x4 {x4p x4n} v5 {outp outn} in {inp inn}}
    variable ladder_ports [list inp inn outp outn v1p v1n vddi vcm conn connb park parkb \
        connv connvb parkv parkvb vdd vss]
    # ranges by index: 4 MHz, 2 MHz (range_lo), 1 MHz (range_vlo, whatever range_lo is)
    variable ranges {hi lo vlo}
}

proc model::read_text {path} {
    if {![file isfile $path]} {
        error "[file tail $path]: missing file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a deck's title line and body, with $ROOT for the project's folder and without
# .end; an included file that names $ROOT itself (the logic's d_cosim model)
# is written out in place, since ngspice reads included files as they are
proc model::deck_text {path root} {
    set lines [split [string map [list {$ROOT} $root] [model::read_text $path]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} {
            break
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> included]} {
            set text [model::read_text $included]
            if {[string first {$ROOT} $text] >= 0} {
                set line [string trimright [string map [list {$ROOT} $root] $text]]
            }
        }
        lappend body $line
    }
    list [lindex $lines 0] [join $body \n]
}

# spice lines with their continuations joined
proc model::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# instance lines of a subcircuit's body: {name nets subcircuit} for each x line
# whose model is one of the cells
proc model::subckt_body {text name} {
    set body {}
    set inside 0
    set ports {}
    foreach line [model::spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$inside && $first eq ".ends"} {
            return [list $ports $body]
        }
        if {$inside} {
            lappend body $line
        }
    }
    error "no subcircuit $name"
}

# the ladder with its cells and the gyrator cells' input networks left out:
# its capacitors, bank switches and their gate loads, with the internal nodes
# brought out as ports
proc model::capacitor_network {text} {
    variable cells
    variable ladder_ports
    lassign [model::subckt_body $text ladder] ports body
    if {$ports ne $ladder_ports} {
        error "ladder ports are '$ports', the capacitor network expects '$ladder_ports'"
    }
    set networks [concat {*}[lmap network [model::gyrator_networks $text] {lindex $network 3}]]
    set kept {}
    set dropped 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[string tolower [string index [lindex $words 0] 0]] eq "x" && [lindex $words end] in $cells} {
            incr dropped
            continue
        }
        if {$line in $networks} {
            continue
        }
        lappend kept $line
    }
    if {!$dropped} {
        error "ladder has none of the cells $cells"
    }
    set inner {x2p x2n v3p v3n x4p x4n}
    foreach net $inner {
        if {![regexp "\\m$net\\M" [join $kept \n]]} {
            error "ladder's capacitor network does not reach $net"
        }
    }
    join [list ".subckt ladder_caps $ports $inner" {*}$kept ".ends" ""] \n
}

# an element line as {name nets rest}: an x line (a subcircuit or a device of
# the kit) has its nets before its model and parameters, an r or c line two
# nets, an m line four; rest is the model and the parameters
proc model::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -- [string tolower [string index $name 0]] {
        x {
            set plain {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend plain $word
            }
            if {[llength $plain] < 2} {
                error "$name: no nets before its model"
            }
            set count [expr {[llength $plain] - 1}]
        }
        r - c {
            set count 2
        }
        m {
            set count 4
        }
        default {
            error "$name: element not read"
        }
    }
    list $name [lrange $words 1 $count] [join [lrange $words [expr {$count + 1}] end]]
}

# the ladder's gyrator cells (its gmcells: OTA2 and OTA7 are in the core) and
# the network at each one's input: from each input net, the ladder's other
# elements reached through nets that are neither ladder ports nor node nets,
# up to the one node net where the side ends. a cell whose inputs are node
# nets has none. one {name nets cell lines} a cell: nets with the inputs
# replaced by the node nets that they reach, the cell's own line, and the
# network's lines
proc model::gyrator_networks {text} {
    variable cells
    variable ladder_ports
    variable node_nets
    lassign [model::subckt_body $text ladder] ports body
    set node [concat {*}[dict values $node_nets]]
    set elements {}
    set gyrators {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] in {* .}} {
            continue
        }
        if {[string tolower [string index [lindex $words 0] 0]] eq "x" && [lindex $words end] in $cells} {
            if {[lindex $words end] eq "gmcell"} {
                lappend gyrators $line
            }
            continue
        }
        lappend elements [list {*}[model::element $line] $line]
    }
    set result {}
    foreach cell $gyrators {
        set words [regexp -all -inline {\S+} $cell]
        set name [lindex $words 0]
        set nets [lrange $words 1 end-1]
        set lines {}
        set reached {}
        foreach input [lrange $nets 0 1] {
            if {$input in $node} {
                lappend reached $input
                continue
            }
            if {$input in $ladder_ports} {
                error "$name: input $input is a ladder port"
            }
            set inside [list $input]
            set frontier [list $input]
            set found {}
            while {[llength $frontier]} {
                set net [lindex $frontier 0]
                set frontier [lrange $frontier 1 end]
                foreach element $elements {
                    lassign $element - enets - eline
                    if {$net ni $enets || $eline in $lines} {
                        continue
                    }
                    lappend lines $eline
                    foreach other $enets {
                        if {$other in $node} {
                            if {$other ni $found} {
                                lappend found $other
                            }
                        } elseif {$other ni $ladder_ports && $other ni $inside} {
                            lappend inside $other
                            lappend frontier $other
                        }
                    }
                }
            }
            if {[llength $found] != 1} {
                error "$name: input $input reaches the node nets '$found', not one"
            }
            lappend reached [lindex $found 0]
        }
        lappend result [list $name [list {*}$reached {*}[lrange $nets 2 end]] $cell $lines]
    }
    if {![llength $result]} {
        error "ladder has no gmcell"
    }
    return $result
}

# a gyrator cell with its input network as one subcircuit, gyrator_unit, with
# the input at ip, in (the node nets), the output at op, on, and the ladder's
# other ports; every gyrator cell's network must be the same, in its devices
# and their sizes
proc model::gyrator_unit {text} {
    variable ladder_ports
    variable node_nets
    set networks [model::gyrator_networks $text]
    set signature {}
    foreach network $networks {
        lassign $network name - - lines
        set devices [lsort [lmap line $lines {lindex [model::element $line] 2}]]
        if {[llength $signature] && $devices ne [lindex $signature 1]} {
            error "the gyrator cells' input networks differ: [lindex $signature 0] and $name"
        }
        set signature [list $name $devices]
    }
    lassign [lindex $networks 0] name nets cell lines
    set map [dict create {*}[concat {*}[lmap net [lrange $nets 0 3] port {ip in op on} {list $net $port}]]]
    set renamed {}
    foreach line [list $cell {*}$lines] {
        lappend renamed [join [lmap word [regexp -all -inline {\S+} $line] {
            expr {[dict exists $map $word] ? [dict get $map $word] : $word}}]]
    }
    set others [lmap port $ladder_ports {
        if {$port in [concat {*}[dict values $node_nets]]} continue
        set port
    }]
    join [list "* $name with its input network, from the ladder" \
        ".subckt gyrator_unit ip in op on $others" {*}$renamed ".ends" ""] \n
}

# the ladder's cells, {instance type nets}, each gmcell as a gyrator whose
# inputs are the node nets that its network reaches
proc model::ladder_instances {text} {
    set resolved {}
    foreach network [model::gyrator_networks $text] {
        dict set resolved [lindex $network 0] [lindex $network 1]
    }
    lmap instance [model::cell_instances $text ladder] {
        lassign $instance name type nets
        if {$type eq "gmcell"} {
            list $name gyrator [dict get $resolved $name]
        } else {
            set instance
        }
    }
}

# runs the model in Icarus; a fatal or an error in its output fails
proc model::vvp {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} message]} {
        error "vvp $args: $message"
    }
    if {[regexp -nocase {fatal|error} $message]} {
        error "vvp $args: $message"
    }
}

# "name = a b ..." lines of a log, as a dict of number lists
proc model::read_log {path} {
    set values {}
    foreach line [split [model::read_text $path] \n] {
        if {![regexp {^(\w+) = (.+)$} [string trim $line] -> name rest]} {
            continue
        }
        set numbers [regexp -all -inline {\S+} $rest]
        foreach number $numbers {
            if {![filter::is_number $number]} {
                error "[file tail $path]: $name: non-numeric value '$number'"
            }
        }
        if {[dict exists $values $name]} {
            error "[file tail $path]: $name printed twice"
        }
        dict set values $name [lmap number $numbers {expr {double($number)}}]
    }
    return $values
}

proc model::value {values name {count 1}} {
    if {![dict exists $values $name]} {
        error "no $name in the log"
    }
    set numbers [dict get $values $name]
    if {[llength $numbers] != $count} {
        error "$name has [llength $numbers] values, expected $count"
    }
    return $numbers
}

# least-squares polynomial through (x, y): coefficients of x^0 to x^order
proc model::polyfit {xs ys order} {
    set size [expr {$order + 1}]
    set a [lrepeat $size [lrepeat $size 0.0]]
    set b [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set powers {}
        set p 1.0
        for {set k 0} {$k < $size} {incr k} {
            lappend powers $p
            set p [expr {$p*$x}]
        }
        for {set r 0} {$r < $size} {incr r} {
            for {set c 0} {$c < $size} {incr c} {
                lset a $r $c [expr {[lindex $a $r $c] + [lindex $powers $r]*[lindex $powers $c]}]
            }
            lset b $r [expr {[lindex $b $r] + [lindex $powers $r]*$y}]
        }
    }
    filter::solve $a $b
}

# cells of a subcircuit body: {instance type nets} for each of the model's cells
proc model::cell_instances {text subckt} {
    variable cells
    lassign [model::subckt_body $text $subckt] ports body
    set result {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $words 0] 0]] eq "x" && [lindex $words end] in $cells} {
            lappend result [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    return $result
}

# node and sign of a net pair, or {} when neither net is a ladder node
proc model::node_of {p n} {
    variable node_nets
    dict for {node nets} $node_nets {
        if {[list $p $n] eq $nets} {
            return [list $node 1]
        }
        if {[list $n $p] eq $nets} {
            return [list $node -1]
        }
    }
    foreach net [list $p $n] {
        foreach nets [dict values $node_nets] {
            if {$net in $nets} {
                error "net pair $p $n is not one ladder node"
            }
        }
    }
    return {}
}

# complex admittance {g c}: conductance and capacitance
proc model::yadd {a b {k 1.0}} {
    list [expr {[lindex $a 0] + $k*[lindex $b 0]}] [expr {[lindex $a 1] + $k*[lindex $b 1]}]
}

# the cells' couplings that the model's node equations carry, as
# {type from to sign}; every other cell term is a node's own admittance
proc model::couplings {} {
    return {
        {gmin in v1 1} {gyrator v1 x2 1} {gyrator v3 x2 -1} {gyrator x2 v1 -1} {gyrator x2 v3 1}
        {gyrator v3 x4 1} {gyrator v5 x4 -1} {gyrator x4 v3 -1} {gyrator x4 v5 1}
        {gmcell v1 v1 -1} {gmcell v5 v5 -1}
    }
}

# each node's own admittance from the cells around it, in the 4 MHz range;
# what the cancel cells add in the 2 MHz and 1 MHz ranges (conn switches them
# in both); and what the gyrator cells' input networks add in the 1 MHz range
# (gyrator: a gmcell with its network, y_u0 in the 4 MHz range, y_u2 in the
# 1 MHz range); checks that the cells couple the nodes exactly as the model's
# equations do
proc model::cell_admittance {instances values} {
    set own {}
    set extra {}
    set extra_v {}
    foreach node {in v1 x2 v3 x4 v5} {
        dict set own $node {0.0 0.0}
        dict set extra $node {0.0 0.0}
        dict set extra_v $node {0.0 0.0}
    }
    set found {}
    foreach instance $instances {
        lassign $instance name type nets
        switch -- $type {
            gmcell - gmin - gyrator {
                set input [model::node_of {*}[lrange $nets 0 1]]
                set output [model::node_of {*}[lrange $nets 2 3]]
                if {$input eq "" && $output eq ""} {
                    continue
                }
                if {$input eq "" || $output eq ""} {
                    error "$name: only one port pair on a ladder node"
                }
                set key [dict get {gmcell g gmin m gyrator u0} $type]
                set y11 [model::value $values y_${key}fi 2]
                set y21 [model::value $values y_${key}fo 2]
                set y12 [model::value $values y_${key}ri 2]
                set y22 [model::value $values y_${key}ro 2]
                lassign $input a sa
                lassign $output b sb
                set sign [expr {$sa*$sb}]
                lappend found [list $type $a $b $sign]
                dict set own $a [model::yadd [dict get $own $a] $y11]
                dict set own $b [model::yadd [dict get $own $b] $y22]
                if {$type eq "gyrator"} {
                    dict set extra_v $a [model::yadd [dict get $extra_v $a] \
                        [model::yadd [model::value $values y_u2fi 2] $y11 -1.0]]
                    dict set extra_v $b [model::yadd [dict get $extra_v $b] \
                        [model::yadd [model::value $values y_u2ro 2] $y22 -1.0]]
                }
                if {$a eq $b} {
                    # its gm is the model's explicit term; its transcapacitances are the node's
                    dict set own $a [model::yadd [dict get $own $a] [list [lindex $y12 0] [expr {[lindex $y12 1] + [lindex $y21 1]}]] $sign]
                }
            }
            cmquad - cmquadx - cmterm {
                set node [model::node_of {*}[lrange $nets 0 1]]
                if {$node eq ""} {
                    continue
                }
                set key [dict get {cmquad y_q cmquadx y_x cmterm y_td} $type]
                set node [lindex $node 0]
                dict set own $node [model::yadd [dict get $own $node] [model::value $values $key 2]]
            }
            cancel {
                set node [model::node_of {*}[lrange $nets 0 1]]
                if {$node eq ""} {
                    continue
                }
                set node [lindex $node 0]
                set off [model::value $values y_cf 2]
                set on [model::value $values y_cn 2]
                dict set own $node [model::yadd [dict get $own $node] $off]
                dict set extra $node [model::yadd [dict get $extra $node] [model::yadd $on $off -1.0]]
            }
        }
    }
    set expected [lsort [model::couplings]]
    if {[lsort $found] ne $expected} {
        error "the ladder's cells couple [lsort $found], the model's equations $expected"
    }
    list $own $extra $extra_v
}

# admittance of the capacitor network between nodes j and k in range r
proc model::net {values range j k} {
    model::value $values y_net${range}_$j$k 2
}

# a value of a spice netlist line such as "rsp srcp inp 10k"
proc model::spice_value {text pattern} {
    foreach line [model::spice_lines $text] {
        if {[regexp -nocase "^$pattern\\s+(\\S+)\\s*$" [string trim $line] -> value]} {
            set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
            if {[regexp -nocase {^([-+0-9.eE]+?)(t|g|meg|k|m|u|n|p|f)?$} $value -> number suffix]
                    && [filter::is_number $number]} {
                set scale [expr {$suffix eq "" ? 1.0 : [dict get $suffixes [string tolower $suffix]]}]
                return [expr {$number*$scale}]
            }
            error "'$value' is not a spice value"
        }
    }
    error "no line matches '$pattern'"
}

# the model's parameters from the block log, the large-signal table and the
# netlists: a dict of name and value, in ohms, siemens, farads and volts
proc model::parameters {values dc instances fixture} {
    variable nodes
    lassign [model::cell_admittance $instances $values] own extra extra_v
    set p {}

    # mixer model and sampling load: the fixture's, a side
    set rs [model::spice_value $fixture {rsp\s+\S+\s+inp}]
    set load [model::spice_value $fixture {clp\s+outp\s+0}]
    dict set p rs $rs

    lassign [dict get $own in] g c
    dict set p c_in $c
    dict set p g_in $g
    set gcm [expr {[lindex [model::value $values y_tc 2] 0] + [lindex [model::value $values y_mci 2] 0]}]
    dict set p cm_div [expr {1.0/(1.0 + $rs*$gcm)}]

    # transfer of the cells; the cubic and quintic terms from the large-signal fit
    lassign [model::value $values y_mfo 2] g21 c21
    set gm1 [expr {-$g21}]
    dict set p gm1 $gm1
    lassign [model::odd_terms [lindex $dc 0] [lindex $dc 2]] g3 g5
    dict set p g3_1 $g3
    dict set p g5_1 $g5
    set down [expr {-[lindex [model::value $values y_mxo_down 2] 0]/$gm1}]
    set up [expr {-[lindex [model::value $values y_mxo_up 2] 0]/$gm1}]
    set shift 0.025
    dict set p cm_a1 [expr {($up - $down)/(2*$shift)}]
    dict set p cm_a2 [expr {($up + $down - 2.0)/(2*$shift*$shift)}]
    dict set p cf_1 $c21
    dict set p cr_1 [lindex [model::value $values y_mri 2] 1]

    # gm of every cell from the gmcell; the gyrator cells' transcapacitances
    # with their input networks, in the 4 and 2 MHz ranges, then the 1 MHz
    lassign [model::value $values y_gfo 2] g21
    dict set p gm [expr {-$g21}]
    lassign [model::odd_terms [lindex $dc 0] [lindex $dc 1]] g3 g5
    dict set p g3 $g3
    dict set p g5 $g5
    dict set p cf [lindex [model::value $values y_u0fo 2] 1]
    dict set p cr [lindex [model::value $values y_u0ri 2] 1]
    dict set p cf_v [lindex [model::value $values y_u2fo 2] 1]
    dict set p cr_v [lindex [model::value $values y_u2ri 2] 1]

    # each node: its cells, its share of the capacitor network, the load at v5;
    # what each lower range adds to it: the banks that it connects, the cancel
    # cells
    set index 0
    foreach node $nodes {
        incr index
        foreach range {0 1 2} {
            set shunt($range) {0.0 0.0}
            for {set j 1} {$j <= 5} {incr j} {
                set shunt($range) [model::yadd $shunt($range) [model::net $values $range $index $j]]
            }
        }
        lassign [model::yadd [dict get $own $node] $shunt(0)] g c
        if {$node eq "v5"} {
            set c [expr {$c + $load}]
        }
        dict set p c_$node $c
        dict set p g_$node $g
        foreach range {1 2} prefix {b v} lag [list {0.0 0.0} [dict get $extra_v $node]] {
            lassign [model::yadd [model::yadd [model::yadd $shunt($range) $shunt(0) -1.0] \
                [dict get $extra $node]] $lag] g c
            dict set p c${prefix}_$node $c
            dict set p g${prefix}_$node $g
        }
    }

    # c2 and c4 float; nothing else in the network may couple two nodes
    for {set j 1} {$j <= 5} {incr j} {
        for {set k 1} {$k <= 5} {incr k} {
            if {$j == $k || "$j$k" in {13 31 35 53}} {
                continue
            }
            foreach range {0 1 2} {
                lassign [model::net $values $range $j $k] g c
                if {abs($c) > 1e-16 || abs($g) > 1e-9} {
                    error "the capacitor network couples nodes $j and $k ($g S, $c F)"
                }
            }
        }
    }
    set c2 [expr {-[lindex [model::net $values 0 1 3] 1]}]
    set c4 [expr {-[lindex [model::net $values 0 3 5] 1]}]
    dict set p c_2 $c2
    dict set p c_4 $c4
    foreach range {1 2} prefix {b v} {
        dict set p c${prefix}_2 [expr {-[lindex [model::net $values $range 1 3] 1] - $c2}]
        dict set p c${prefix}_4 [expr {-[lindex [model::net $values $range 3 5] 1] - $c4}]
    }
    return $p
}

# third and fifth order terms of an odd transfer i(v), fitted to order 5
proc model::odd_terms {v i} {
    if {[llength $v] < 12} {
        error "large-signal table has [llength $v] points, too few for a fit of order 5"
    }
    set coefficients [model::polyfit $v $i 5]
    list [lindex $coefficients 3] [lindex $coefficients 5]
}

proc model::write_parameters {path p} {
    set channel [open $path w]
    dict for {name value} $p {
        puts $channel [format "%s %.10e" $name $value]
    }
    close $channel
}

# sum of x[n] exp(-j w n) over uniformly spaced samples (goertzel), as {re im}
proc model::goertzel {samples w} {
    set c [expr {2.0*cos($w)}]
    set s1 0.0
    set s2 0.0
    foreach x $samples {
        set s [expr {$x + $c*$s1 - $s2}]
        set s2 $s1
        set s1 $s
    }
    set last [expr {-$w*([llength $samples] - 1)}]
    cx::mul [list [expr {$s1 - $s2*cos($w)}] [expr {$s2*sin($w)}]] [list [expr {cos($last)}] [expr {sin($last)}]]
}

# frequencies from low to high, points a decade
proc model::log_grid {low high points} {
    set result {}
    set count [expr {int(round($points*log10($high/$low)))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$low*pow(10.0, double($k)/$points)}]
    }
    return $result
}

# gain in dB of a pulse response (time, vsig, vout, uniformly spaced) at each
# frequency, as output over input spectrum; the response must have died out
proc model::pulse_gain {time input output frequencies} {
    set n [llength $time]
    if {$n < 16} {
        error "pulse response has $n samples"
    }
    set step [expr {([lindex $time end] - [lindex $time 0])/($n - 1)}]
    foreach a [lrange $time 0 end-1] b [lrange $time 1 end] {
        if {abs($b - $a - $step) > 1e-3*$step} {
            error "pulse response is not uniformly sampled ($a, $b)"
        }
    }
    set peak 0.0
    foreach y $output {
        set peak [expr {max($peak, abs($y))}]
    }
    if {$peak == 0.0} {
        error "pulse response is zero"
    }
    set tail 0.0
    foreach y [lrange $output [expr {$n - $n/10}] end] {
        set tail [expr {max($tail, abs($y))}]
    }
    if {$tail > 1e-7*$peak} {
        error "pulse response has not died out: [format %.3g [expr {$tail/$peak}]] of its peak in the last tenth"
    }
    set gains {}
    foreach f $frequencies {
        set w [expr {2.0*acos(-1)*$f*$step}]
        if {$w >= acos(-1)} {
            error "[format %g $f] Hz is above half the sample rate"
        }
        set u [cx::abs [model::goertzel $input $w]]
        if {$u == 0.0} {
            error "input has no content at [format %g $f] Hz"
        }
        lappend gains [expr {20.0*log10([cx::abs [model::goertzel $output $w]]/$u)}]
    }
    return $gains
}

# edge, ripple and stopband of a gain curve, as filter::ac_figures
proc model::ac_figures {frequency gain} {
    set edge [filter::edge $frequency $gain]
    set fp [dict get $edge fp]
    dict create fp $fp g0 [dict get $edge g0] \
        ripple [filter::ripple $frequency $gain $fp] \
        stop [filter::stopband $frequency $gain $fp [dict get $edge g0]]
}

# |model - transistors| / transistors in percent, from pairs of the model's and
# the transistors' edge, one a range: the worst range's, then each range's
proc model::edge_error {pairs} {
    if {![llength $pairs]} {
        error "no edges"
    }
    set errors {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "edge pair '$pair' is not a model's and a transistors' edge"
        }
        foreach value $pair {
            if {![filter::is_number $value] || $value <= 0} {
                error "edge '$value' is not a positive number"
            }
        }
        lassign $pair model transistor
        lappend errors [expr {100.0*abs($model - $transistor)/$transistor}]
    }
    list [tcl::mathfunc::max {*}$errors] {*}$errors
}

# the operating point of one range (0 to 2) from the filter's log, whose lines
# op1 to op3 give range_lo, range_vlo (each 0 or 1), rail, vcm, input and node
# common modes: rail, vcm, input and node common modes
proc model::operating_point {values range} {
    variable ranges
    set found {}
    for {set plot 1} {$plot <= [llength $ranges]} {incr plot} {
        set point [model::value $values op$plot 6]
        lassign $point lo vlo
        if {($lo != 0 && $lo != 1) || ($vlo != 0 && $vlo != 1)} {
            error "op$plot: range pins '$lo $vlo' are not 0 or 1"
        }
        if {($vlo ? 2 : $lo ? 1 : 0) == $range} {
            lappend found [lrange $point 2 end]
        }
    }
    if {[llength $found] != 1} {
        error "the filter deck has [llength $found] operating points in range $range, not one"
    }
    lindex $found 0
}

# the rail and the nodes' common mode: the ports of the whole filter's
# admittance at twice the tone, the rail (r) and each ladder node
namespace eval model {
    variable ports {r v1 x2 v3 x4 v5}
    variable ripple_hz 2e6
}

# the ladder with a current source on the rail and on each side of each node,
# all with no AC, for the whole filter's admittance at twice the tone
proc model::probed_ladder {text} {
    variable ladder_ports
    lassign [model::subckt_body $text ladder] ports body
    if {$ports ne $ladder_ports} {
        error "ladder ports are '$ports', the probes expect '$ladder_ports'"
    }
    set probes [list "iprobe_r vss vddi dc 0 ac 0"]
    foreach net {v1p v1n x2p x2n v3p v3n x4p x4n outp outn} {
        if {![regexp "\\m$net\\M" [join $body \n]]} {
            error "ladder has no net $net"
        }
        lappend probes "iprobe_$net vss $net dc 0 ac 0"
    }
    set lines {}
    set inside 0
    set done 0
    foreach line [model::spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "ladder"} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            lappend lines {*}$probes
            set inside 0
            set done 1
        }
        lappend lines $line
    }
    if {!$done} {
        error "ladder has no .ends"
    }
    join $lines \n
}

# control lines that drive 1 A into each port of the probed ladder in turn
# (1 A into each side of a node) and print the rail and every node's common
# mode as "z_PORT = re im ..." in the order of model::ports
proc model::probe_control {} {
    variable ripple_hz
    set sources {r {iprobe_r} v1 {iprobe_v1p iprobe_v1n} x2 {iprobe_x2p iprobe_x2n}
        v3 {iprobe_v3p iprobe_v3n} x4 {iprobe_x4p iprobe_x4n} v5 {iprobe_outp iprobe_outn}}
    set voltages {
        r {v(xdut.vddi)} v1 {(v(xdut.v1p) + v(xdut.v1n))/2}
        x2 {(v(xdut.xladder.x2p) + v(xdut.xladder.x2n))/2}
        v3 {(v(xdut.xladder.v3p) + v(xdut.xladder.v3n))/2}
        x4 {(v(xdut.xladder.x4p) + v(xdut.xladder.x4n))/2} v5 {(v(outp) + v(outn))/2}
    }
    set lines {.control}
    dict for {port names} $sources {
        foreach name $names {
            lappend lines "alter i.xdut.xladder.$name acmag=1"
        }
        lappend lines "ac lin 1 $ripple_hz $ripple_hz"
        set echo "echo \"z_$port ="
        dict for {node expression} $voltages {
            lappend lines "let zr_$node = real($expression)" "let zi_$node = imag($expression)"
            append echo " \$&zr_$node \$&zi_$node"
        }
        lappend lines "$echo\""
        foreach name $names {
            lappend lines "alter i.xdut.xladder.$name acmag=0"
        }
    }
    lappend lines .endc
    join $lines \n
}

# inverse of a complex matrix given as its real and imaginary parts, one
# column at a time from the real system [re -im; im re]
proc model::complex_inverse {re im} {
    set n [llength $re]
    set a {}
    for {set r 0} {$r < 2*$n} {incr r} {
        set row {}
        for {set c 0} {$c < 2*$n} {incr c} {
            set x [lindex $re [expr {$r % $n}] [expr {$c % $n}]]
            set y [lindex $im [expr {$r % $n}] [expr {$c % $n}]]
            lappend row [expr {$r < $n ? ($c < $n ? $x : -$y) : ($c < $n ? $y : $x)}]
        }
        lappend a $row
    }
    set inv_re [lrepeat $n [lrepeat $n 0.0]]
    set inv_im [lrepeat $n [lrepeat $n 0.0]]
    for {set col 0} {$col < $n} {incr col} {
        set b [lrepeat [expr {2*$n}] 0.0]
        lset b $col 1.0
        set x [filter::solve $a $b]
        for {set r 0} {$r < $n} {incr r} {
            lset inv_re $r $col [lindex $x $r]
            lset inv_im $r $col [lindex $x [expr {$r + $n}]]
        }
    }
    list $inv_re $inv_im
}

# coefficient of v^2 in a fit of order 4: the even-order current of a block
proc model::even_term {v i} {
    if {[llength $v] < 10} {
        error "large-signal table has [llength $v] points, too few for a fit of order 4"
    }
    lindex [model::polyfit $v $i 4] 2
}

# the rail and common-mode parameters: each cell's gm against the rail and its
# input common mode, the blocks' even-order currents, and the whole filter's
# admittance matrix between its ports (the rail, then the common mode of each
# node) at twice the tone, as conductance gy_kj and capacitance cy_kj: the
# inverse of the impedances that the probes' runs print, one run a column
proc model::ripple_parameters {values even filter} {
    variable ports
    variable ripple_hz
    set p {}
    lassign [model::value $values gm_rail_down 2] down down1
    lassign [model::value $values gm_rail_up 2] up up1
    lassign [model::value $values gm_cm_down 1] cm_down
    lassign [model::value $values gm_cm_up 1] cm_up
    set shift 0.005
    foreach {name lo hi} [list a_r $down $up a_r1 $down1 $up1 a_i $cm_down $cm_up] {
        if {$lo + $hi == 0.0} {
            error "$name: gm is zero"
        }
        dict set p $name [expr {($hi - $lo)/($shift*($hi + $lo))}]
    }

    lassign $even v columns
    foreach {name column} {e gmcell_cm d gmcell_sup e_1 gmin_cm d_1 gmin_sup
            e_q quad_cm d_q quad_sup e_x quadx_cm d_x quadx_sup d_t cmterm_sup} {
        if {![dict exists $columns $column]} {
            error "large-signal table has no column $column"
        }
        dict set p $name [model::even_term $v [dict get $columns $column]]
    }

    set re {}
    set im {}
    foreach port $ports {
        set z [model::value $filter z_$port [expr {2*[llength $ports]}]]
        set column_re {}
        set column_im {}
        foreach {x y} $z {
            lappend column_re $x
            lappend column_im $y
        }
        lappend re $column_re
        lappend im $column_im
    }
    # the runs are columns; transpose
    set zre {}
    set zim {}
    for {set r 0} {$r < [llength $ports]} {incr r} {
        lappend zre [lmap column $re {lindex $column $r}]
        lappend zim [lmap column $im {lindex $column $r}]
    }
    lassign [model::complex_inverse $zre $zim] yre yim
    set w [expr {2*acos(-1)*$ripple_hz}]
    for {set k 0} {$k < [llength $ports]} {incr k} {
        for {set j 0} {$j < [llength $ports]} {incr j} {
            dict set p gy_$k$j [lindex $yre $k $j]
            dict set p cy_$k$j [expr {[lindex $yim $k $j]/$w}]
        }
    }
    return $p
}
