# the switched banks of the ladder's nodes, written into spice/caps.spice by
# scripts/caps.tcl: bank A (range_lo or range_vlo) and bank B (range_vlo)

namespace eval banks {
    # units a bank of each node, one switch unit and mim pair for each 1 pF or
    # less; c2 and c4 count a side. Bank B is about twice bank A, in as many
    # units again, so that its units are the size of bank A's
    variable units_a [dict create c1 3 cl2 3 c3 4 cl4 2 c5 2 c2 1 c4 2]
    variable units_b [dict create c1 6 cl2 6 c3 8 cl4 4 c5 4 c2 2 c4 4]

    # nodes of each grounded bank, p side first
    variable nodes [dict create c1 {v1p v1n} cl2 {x2p x2n} c3 {v3p v3n} cl4 {x4p x4n} c5 {outp outn}]
    # floating banks: each side between two ladder nodes
    variable floating [dict create c2 {{v1p v3p} {v3n v1n}} c4 {{v3p outp} {outn v3n}}]

    # instance and parameter stems: bank A as b1, bl2, ..., bank B as bv1, bvl2, ...
    variable stem [dict create c1 1 cl2 l2 c3 3 cl4 l4 c5 5 c2 2 c4 4]

    # switch units attached to each grounded node, a side, both banks
    variable ports {v1p v1n x2p x2n v3p v3n x4p x4n outp outn vddi vcm conn connb park parkb connv connvb parkv parkvb vdd vss}
}

proc banks::units {bank node} {
    variable units_a
    variable units_b
    dict get [set units_$bank] $node
}

# switch units whose node side sits on a grounded node, a side
proc banks::switches {bank node} {
    set count [units $bank $node]
    switch $node {
        c1 {incr count [units $bank c2]}
        c3 {incr count [expr {[units $bank c2] + [units $bank c4]}]}
        c5 {incr count [units $bank c4]}
    }
    return $count
}

# sizes are written as numbers: ngspice evaluates a brace expression of every
# instance each time it loads the deck, which took 6 s of the 10 s that a
# deck of the whole filter spends loading
proc banks::number {value} {
    format %.6g $value
}

proc banks::mos {kind gate node rail width} {
    set w [expr {double($width)}]
    if {$kind eq "n"} {
        return "$gate $node $rail $rail sky130_fd_pr__nfet_01v8_lvt L=1 W=[number $w] nf=4\
ad=[number [expr {0.145*$w}]] as=[number [expr {0.2175*$w}]] pd=[number [expr {$w+1.16}]] ps=[number [expr {1.5*$w+1.74}]]\
nrd=[number [expr {0.29/$w}]] nrs=[number [expr {0.29/$w}]] sa=0 sb=0 sd=0"
    }
    return "$gate $node $rail $rail sky130_fd_pr__pfet_01v8_lvt L=1 W=[number [expr {4*$w}]] nf=16\
ad=[number [expr {0.58*$w}]] as=[number [expr {0.6525*$w}]] pd=[number [expr {4*$w+4.64}]] ps=[number [expr {4.5*$w+5.22}]]\
nrd=[number [expr {0.0725/$w}]] nrs=[number [expr {0.0725/$w}]] sa=0 sb=0 sd=0"
}

# the width of a parameter that scripts/caps.tcl has set
proc banks::width {name} {
    variable widths
    if {![dict exists $widths $name]} {
        error "banks: no width for $name"
    }
    dict get $widths $name
}

# instance stem, gate-load parameter stem and driver pair of a node's bank
proc banks::names {bank node} {
    variable stem
    set s [dict get $stem $node]
    if {$bank eq "a"} {
        return [list b$s g$s {conn connb park parkb}]
    }
    list bv$s gv$s {connv connvb parkv parkvb}
}

# one bank of a grounded node: units of capsw, a mim pair with swapped plates,
# and lvt gates on both plates (n 1 : p 4, L = 1 um) against vss and vddi
proc banks::grounded {bank node} {
    variable nodes
    lassign [names $bank $node] name gate control
    lassign [dict get $nodes $node] p n
    set n_units [units $bank $node]
    set lines {}
    for {set u 1} {$u <= $n_units} {incr u} {
        lappend lines "x${name}u$u $p $n ${name}t$u ${name}b$u vcm $control vdd vss capsw"
    }
    for {set u 1} {$u <= $n_units} {incr u} {
        lappend lines "x${name}c${u}a ${name}t$u ${name}b$u sky130_fd_pr__cap_mim_m3_1 w=[width w_$name] l=[width w_$name]"
        lappend lines "x${name}c${u}b ${name}b$u ${name}t$u sky130_fd_pr__cap_mim_m3_1 w=[width w_$name] l=[width w_$name]"
    }
    for {set u 1} {$u <= $n_units} {incr u} {
        foreach plate {t b} {
            set net ${name}$plate$u
            lappend lines "x${name}g$u${plate}n [mos n vss $net vss [width w_$gate]]"
            lappend lines "x${name}g$u${plate}p [mos p vddi $net vddi [width w_$gate]]"
        }
    }
    return $lines
}

# one bank of a floating capacitor: a unit and one mim on each side
proc banks::floating {bank node} {
    variable floating
    lassign [names $bank $node] name - control
    set lines {}
    foreach side {p n} ends [dict get $floating $node] {
        lassign $ends from to
        for {set u 1} {$u <= [units $bank $node]} {incr u} {
            lappend lines "x$name${side}u$u $from $to $name${side}t$u $name${side}b$u vcm $control vdd vss capsw"
        }
    }
    foreach side {p n} {
        for {set u 1} {$u <= [units $bank $node]} {incr u} {
            lappend lines "x$name${side}c$u $name${side}t$u $name${side}b$u sky130_fd_pr__cap_mim_m3_1 w=[width w_$name] l=[width w_$name]"
        }
    }
    return $lines
}

# widths: the "w_NAME=value" parameters that scripts/caps.tcl writes
proc banks::netlist {parameters} {
    variable ports
    variable widths
    set widths [dict create]
    foreach item $parameters {
        lassign [split $item =] name value
        dict set widths $name $value
    }
    set lines [list ".subckt banks $ports"]
    foreach bank {a b} {
        if {$bank eq "a"} {
            lappend lines "* bank A, connected in the 2 MHz and 1 MHz ranges"
        } else {
            lappend lines "* bank B, connected in the 1 MHz range"
        }
        foreach node {c1 cl2 c3 cl4 c5} {
            lappend lines {*}[grounded $bank $node]
        }
        foreach node {c2 c4} {
            lappend lines {*}[floating $bank $node]
        }
    }
    lappend lines ".ends"
    join $lines \n
}
