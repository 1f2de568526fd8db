# baregm_core: the drawn core of the filter, in Magic with sky130A.magicrc.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# writes build/layout/baregm_core.gds (run by `make layout`).
#
# Floor plan, one strip from left to right, every block in three bands:
#   nfets and resistor feet above the VSS rail (met1, substrate tap under it),
#   a channel of met3 tracks, one a net, which met2 risers from every device
#   terminal reach through via2,
#   pfets under the upper rail (VDDI over the inverters, with the nwell tap;
#   VDD over the pass device),
# and the MIMs above the channel, over the pass device and the error amplifier.
# The row of inverter units is slave, master, slave: OTA2 at the left end,
# the master's gmcells and cmquads unit by unit interleaved (unit k of every
# master cell side by side, in alternating order) so that each cell's centroid
# is the master's centre, and OTA7 at the right end, so that the ladder's V1
# and V5 tracks never run side by side; two dummy units close each end. R_ref's
# segments lie between two dummy segments, the error amplifier's input pair is
# A B B A in four wells and its load MN1 MN2 MN2 MN1, and the 28 decoupling
# MIMs lie over the pass device.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here draw.tcl]

# ---------------------------------------------------------------- netlists
# a leaf cell's netlist from build/, its continuation lines joined
proc leaf_text {cell} {
    global root
    set channel [open [file join $root build $cell.spice]]
    set text [read $channel]
    close $channel
    string map {"\n+" " "} $text
}

# devices of a leaf cell: name, drain gate source body, model, W, L, nf
proc leaf_devices {cell} {
    set devices {}
    foreach line [split [leaf_text $cell] "\n"] {
        if {![regexp -nocase {^x(m\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} \
                $line -> name d g s b model params]} {
            continue
        }
        regexp {\mL=([0-9.e+-]+)} $params -> l
        regexp {\mW=([0-9.e+-]+)} $params -> w
        regexp {\mnf=([0-9]+)} $params -> nf
        lappend devices [dict create name [string tolower $name] d $d g $g s $s b $b \
            type [expr {[string match *pfet* $model] ? "p" : "n"}] w $w l $l nf $nf]
    }
    if {$devices eq ""} {
        error "build/$cell.spice: no MOS devices"
    }
    return $devices
}

# resistor and capacitor sizes of a leaf cell: name -> {W L}
proc leaf_passives {cell} {
    set sizes {}
    foreach line [split [leaf_text $cell] "\n"] {
        if {[regexp -nocase {^x(\S+)\s.*sky130_fd_pr__(res_high_po|cap_mim_m3_1)\S*\s+W=([0-9.]+)\s+L=([0-9.]+)} \
                $line -> name kind w l]} {
            dict set sizes [string tolower $name] [list $w $l]
        }
    }
    return $sizes
}

# instances of baregm_core: name -> {cell nets}
proc core_instances {} {
    global root
    set channel [open [file join $root spice core.spice]]
    set text [read $channel]
    close $channel
    set instances {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp {^\.subckt\s+baregm_core\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set inside 0
        }
        if {$inside && [regexp {^(x\S+)\s+(.*)$} $line -> name rest]} {
            set words [split [string trim $rest]]
            dict set instances $name [list [lindex $words end] [lrange $words 0 end-1]]
        }
    }
    return $instances
}

# ---------------------------------------------------------------- bands
set dn0 2.2           ;# bottom of every nfet's diffusion and resistor's foot
set track0 7.4        ;# first track of the channel
set pitch_t 0.9       ;# track pitch (met3 0.4 wide)

# terminals that reach the channel: net, x, y of the met2 end, and the layer
# at that end (m1: a via1 is drawn there; m3: a via2)
set terminals {}
# met4 terminals (MIM plates): net x y
set m4terminals {}

proc terminal {net x y {layer m1}} {
    global terminals
    lappend terminals [list $net $x $y $layer]
}

# ------------------------------------------------------------------- main
set parent baregm_core
set draw::parent $parent
snap internal
load $parent -silent
set instances [core_instances]
set gmcell [leaf_devices gmcell]
set cmquad [leaf_devices cmquad]
set erramp [leaf_devices erramp]
set passdev [leaf_devices passdev]

# the row: unit k of every gmcell (and of every cmquad) side by side
set cells {}
set quads {}
dict for {name entry} $instances {
    lassign $entry cell nets
    if {$cell eq "gmcell"} {
        lappend cells $name $nets
    } elseif {$cell eq "cmquad"} {
        lappend quads $name $nets
    }
}
proc unit_pairs {devices} {
    # pfet and nfet of one inverter share their suffix: mp1a with mn1a
    set pairs {}
    foreach dev $devices {
        if {[dict get $dev type] eq "p"} {
            set suffix [string range [dict get $dev name] 2 end]
            foreach other $devices {
                if {[dict get $other name] eq "mn$suffix"} {
                    if {[dict get $other g] ne [dict get $dev g] || [dict get $other d] ne [dict get $dev d]} {
                        error "unit $suffix: pfet and nfet differ in gate or drain"
                    }
                    lappend pairs [list $dev $other]
                }
            }
        }
    }
    return $pairs
}
proc map_net {net ports nets inst} {
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        return [lindex $nets $index]
    }
    if {$net in {vddi vss}} {
        return $net
    }
    return ${inst}_$net
}

set columns {}
set gm_pairs [unit_pairs $gmcell]
set gm_ports {inp inn outp outn vddi vss}
proc gm_column {inst pair} {
    global cells gm_ports
    set nets [dict get $cells $inst]
    lassign $pair p n
    foreach key {g d} {
        dict set p $key [map_net [dict get $p $key] $gm_ports $nets $inst]
        dict set n $key [map_net [dict get $n $key] $gm_ports $nets $inst]
    }
    list $inst.[dict get $p name] $p $n
}
# slave, master, slave: OTA2 at the left end and OTA7 at the right end, so
# that the ladder's V1 and V5 tracks never run side by side; the master's
# units between them, unit k of every master cell side by side in alternating
# order, so that each cell's centroid is the master's centre, with the
# cmquads' units at the centre
set masters [lsearch -all -inline -not -regexp [dict keys $cells] {^xota}]
foreach pair $gm_pairs {
    lappend columns [gm_column xota2 $pair]
}
set k 0
foreach pair $gm_pairs {
    set sequence [expr {$k % 2 ? [lreverse $masters] : $masters}]
    foreach inst $sequence {
        lappend columns [gm_column $inst $pair]
    }
    incr k
    if {$k == [llength $gm_pairs]/2} {
        foreach pairq [unit_pairs $cmquad] {
            dict for {inst nets} $quads {
                lassign $pairq p n
                foreach key {g d} {
                    dict set p $key [map_net [dict get $p $key] {p n vddi vss} $nets $inst]
                    dict set n $key [map_net [dict get $n $key] {p n vddi vss} $nets $inst]
                }
                lappend columns [list $inst.[dict get $p name] $p $n]
            }
        }
    }
}
foreach pair $gm_pairs {
    lappend columns [gm_column xota7 $pair]
}

# band heights from the tallest devices; the channel height is set after the
# tracks are packed, so the pfets are drawn in a second pass
set wn_max 0
set wp_max 0
foreach devices [list $gmcell $cmquad $erramp] {
    foreach dev $devices {
        if {[dict get $dev type] eq "n"} {
            set wn_max [expr {max($wn_max, [dict get $dev w])}]
        } else {
            set wp_max [expr {max($wp_max, [dict get $dev w])}]
        }
    }
}
puts "row: [llength $columns] units, nfets to $wn_max um, pfets to $wp_max um"

# ------------------------------------------------------------ the channel
# one track a net, in order of first use from the left
set nets {}
proc use_net {net} {
    global nets
    if {$net ni {vss vdd} && $net ni $nets} {
        lappend nets $net
    }
}
foreach column $columns {
    lassign $column name p n
    foreach dev [list $p $n] {
        use_net [dict get $dev g]
        use_net [dict get $dev d]
    }
}
# the blocks to the right: R_ref, R_L, error amplifier, pass device
foreach net {vddi vcm rtop rbot mop mon rl_c ea_d1 ea_s1 ea_s2 ea_o1 ea_cz eaout taila tailb pgate pd_pg su} {
    use_net $net
}
set tracks [llength $nets]
set channel_top [expr {$track0 + ($tracks - 1)*$pitch_t + 0.25}]
set dp0 [expr {ceil(($channel_top + 0.5 + 0.435)*10)/10.0}]
set yt [expr {$dp0 + $wp_max + 1.0}]
proc track_y {net} {
    global nets track0 pitch_t
    set k [lsearch -exact $nets $net]
    if {$k < 0} {
        error "no track for $net"
    }
    expr {$track0 + $k*$pitch_t}
}
puts "channel: $tracks tracks to y = $channel_top; pfets from $dp0; upper rail at $yt"

# terminals of a MOS: nets on the rails given are drawn to the rail in met1,
# every other net is a terminal that a riser takes to its track
proc mos_terminals {g kind d s gnet rails} {
    global yt
    set lo [dict get $g lo]
    set hi [dict get $g hi]
    if {$kind eq "n"} {
        set y [expr {($lo + $hi)/2.0}]
    } else {
        set y [expr {$lo + min(0.5, ($hi - $lo)/2.0)}]
    }
    set k 0
    foreach x [dict get $g strips] {
        set net [expr {$k % 2 ? $d : $s}]
        incr k
        if {$net in $rails} {
            if {$kind eq "n"} {
                draw::vwire metal1 $x 0.9 [expr {$lo + 0.1}] 0.23
            } else {
                draw::vwire metal1 $x [expr {$hi - 0.1}] [expr {$yt + 0.1}] 0.23
            }
        } else {
            terminal $net $x $y
        }
    }
    set gates [dict get $g gates]
    set gy [expr {([dict get $g g0] + [dict get $g g1])/2.0}]
    if {[llength $gates] > 1} {
        draw::rect metal1 [lindex $gates 0] [dict get $g g0] [lindex $gates end] [dict get $g g1]
    }
    set gx [lindex $gates [expr {[llength $gates]/2}]]
    set l [dict get $g l]
    if {[llength $gates] == 1 && $l < 1.5} {
        # a short gate's riser would crowd the strips' risers: its pad jogs in
        # met1 away from the diffusion and past a strip on a rail
        set away [expr {$kind eq "n" ? 0.7 : -0.7}]
        if {$s in $rails} {
            set jx [expr {[dict get $g xl] - 0.9}]
        } elseif {$d in $rails} {
            set jx [expr {[dict get $g xr] + 0.9}]
        } else {
            error "gate of length $l between two risers"
        }
        draw::vwire metal1 $gx $gy [expr {$gy + $away}] 0.3
        draw::hwire metal1 [expr {min($gx, $jx) - 0.15}] [expr {max($gx, $jx) + 0.15}] [expr {$gy + $away}] 0.3
        set gx $jx
        set gy [expr {$gy + $away}]
    }
    terminal $gnet $gx $gy
}

# the first x from x0 on, in steps of 0.5, where a riser of net from y0 to y1
# clears the risers of every terminal so far
proc free_x {net x0 y0 y1} {
    global terminals
    set x $x0
    for {set k 0} {$k < 200} {incr k} {
        set clear 1
        foreach t $terminals {
            lassign $t other xo yo
            if {$other eq $net || abs($xo - $x) >= 0.6} {
                continue
            }
            set to [expr {$other eq "vss" ? 0.5 : [track_y $other]}]
            if {min($yo, $to) < max($y0, $y1) + 0.6 && min($y0, $y1) < max($yo, $to) + 0.6} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
        set x [expr {$x + 0.5}]
    }
    error "no free place for a riser of $net near $x0"
}

# ------------------------------------------------------------------ the row
set x 0.0
set unit_l [dict get [lindex $gmcell 0] l]
set dummy_n [dict get [lindex [lindex $gm_pairs 0] 1] w]
set dummy_p [dict get [lindex [lindex $gm_pairs 0] 0] w]
proc dummy_unit {name xc wn wp l} {
    global dn0 dp0 yt
    set g [draw::mos n ${name}n $wn $l $xc $dn0 top]
    draw::rect metal1 [expr {[dict get $g xl] - 0.115}] 0.9 [expr {[dict get $g xr] + 0.115}] [dict get $g g1]
    set g [draw::mos p ${name}p $wp $l $xc $dp0 bottom]
    draw::rect metal1 [expr {[dict get $g xl] - 0.115}] [dict get $g g0] [expr {[dict get $g xr] + 0.115}] [expr {$yt + 0.1}]
}
set pitch [expr {$unit_l + 1.2}]
foreach k {1 2} {
    dummy_unit dl$k [expr {$x + $pitch/2.0}] $dummy_n $dummy_p $unit_l
    set x [expr {$x + $pitch}]
}
set k 0
foreach column $columns {
    lassign $column name p n
    set l [dict get $p l]
    set xc [expr {$x + ($l + 1.2)/2.0}]
    set gn [draw::mos n u${k}n [dict get $n w] $l $xc $dn0 top]
    mos_terminals $gn n [dict get $n d] [dict get $n s] [dict get $n g] {vss}
    set gp [draw::mos p u${k}p [dict get $p w] $l $xc $dp0 bottom]
    mos_terminals $gp p [dict get $p d] [dict get $p s] [dict get $p g] {vddi}
    set x [expr {$x + $l + 1.2}]
    incr k
}
foreach k {1 2} {
    dummy_unit dr$k [expr {$x + $pitch/2.0}] $dummy_n $dummy_p $unit_l
    set x [expr {$x + $pitch}]
}
set row_end $x
# the row's nwell and its tap under the VDDI rail
draw::rect nwell -0.6 [expr {$dp0 - 0.6}] [expr {$row_end + 0.6}] [expr {$yt + 1.3}]
draw::tap n 0.2 [expr {$yt + 0.15}] [expr {$row_end - 0.2}] [expr {$yt + 0.85}]
draw::rect metal1 -2.0 $yt [expr {$row_end + 8.0}] [expr {$yt + 1.0}]
# VDDI reaches its track at the row's right end
terminal vddi [expr {$row_end + 1.5}] [expr {$yt + 0.5}]
puts "row ends at $row_end um"

# a vertical segment of res_high_po of width w and length l, its foot at dn0;
# contact heads of 2.16 at each end of the body; returns the centre x and the
# heads' centres
proc res_segment {name w l xc} {
    global dn0
    if {$w == 0.35} {
        set type sky130_fd_pr__res_high_po_0p35
    } elseif {$w == 1.41} {
        set type sky130_fd_pr__res_high_po_1p41
    } else {
        error "$name: no generator for res_high_po of width $w"
    }
    draw::device $type $name [expr {$xc - $w/2.0}] $dn0 l $l nx 1 guard 0
    dict create xc $xc bottom [expr {$dn0 + 1.08}] top [expr {$dn0 + $l + 2*2.16 - 1.08}]
}

# ----------------------------------------------------------------- R_ref
# resistors of a leaf cell in netlist order: name, its two nets, W, L
proc leaf_resistors {cell} {
    set list {}
    foreach line [split [leaf_text $cell] "\n"] {
        if {[regexp -nocase {^x(r\S*)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po\s+W=([0-9.]+)\s+L=([0-9.]+)} \
                $line -> name a b w l]} {
            lappend list [list [string tolower $name] $a $b $w $l]
        }
    }
    if {$list eq ""} {
        error "build/$cell.spice: no resistors"
    }
    return $list
}

# segments in the netlist's order (the cell interleaves its two halves), the
# dummies at the ends shorted and on VSS; every foot on mid (vcm), each head on
# top (rtop) or bot (rbot)
set x [expr {$row_end + 4.0}]
set rref_ports {top rtop mid vcm bot rbot}
set feet {}
foreach r [leaf_resistors rref] {
    lassign $r name a b w l
    set seg [res_segment rref_$name $w $l [expr {$x + $w/2.0}]]
    set xc [dict get $seg xc]
    if {$a eq "vss" && $b eq "vss"} {
        if {$feet ne ""} {
            set last_dummy 1
        }
        draw::rect metal1 [expr {$xc - $w/2.0 + 0.05}] 0.9 [expr {$xc + $w/2.0 - 0.05}] [expr {[dict get $seg top] + 1.0}]
    } else {
        if {[info exists last_dummy]} {
            error "rref: a dummy between active segments"
        }
        if {$a eq "mid"} {
            set head $b
        } elseif {$b eq "mid"} {
            set head $a
        } else {
            error "rref: $name does not end on mid"
        }
        lappend feet $xc [dict get $seg bottom]
        terminal [dict get $rref_ports $head] $xc [dict get $seg top]
    }
    set x [expr {$x + $w + 2.1}]
}
lassign $feet foot0 foot_y
set foot1 [lindex $feet end-1]
draw::hwire metal1 $foot0 $foot1 $foot_y 0.6
terminal vcm [expr {$foot0 + ($w + 2.1)/2.0}] $foot_y

# ------------------------------------------------------------------- R_L
# a snake of count segments of width 0.35 from net_a to net_b, its joins
# alternating between feet and heads; tap names the net of its middle join
proc snake {prefix total_l count x net_a net_b {tap ""}} {
    set l [expr {$total_l/$count}]
    set segments {}
    for {set k 0} {$k < $count} {incr k} {
        lappend segments [res_segment ${prefix}$k 0.35 $l [expr {$x + 0.175}]]
        set x [expr {$x + 2.0}]
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set a [lindex $segments $k]
        set b [lindex $segments $k+1]
        set y [expr {$k % 2 ? [dict get $a top] : [dict get $a bottom]}]
        draw::hwire metal1 [expr {[dict get $a xc] - 0.125}] [expr {[dict get $b xc] + 0.125}] $y 0.3
        if {$tap ne "" && $k == $count/2 - 1} {
            terminal $tap [expr {([dict get $a xc] + [dict get $b xc])/2.0}] $y
        }
    }
    set first [lindex $segments 0]
    set last [lindex $segments end]
    terminal $net_a [dict get $first xc] [dict get $first top]
    set end_y [expr {$count % 2 ? [dict get $last bottom] : [dict get $last top]}]
    terminal $net_b [dict get $last xc] $end_y
    return $x
}
# R_L: strings from a (mop) through their common centre c to b (mon), each
# resistor in segments of at most 30 um
set strings {}
foreach r [leaf_resistors rl] {
    lassign $r name n1 n2 w l
    dict lappend strings [string range $name 2 end] $l
}
set x [expr {$x + 2.0}]
set tap [expr {[dict size $strings] > 1 ? "rl_c" : ""}]
dict for {suffix lengths} $strings {
    if {[llength $lengths] != 2} {
        error "rl: string $suffix has [llength $lengths] resistors"
    }
    set half [lindex $lengths 0]
    set count [expr {int(ceil($half/30.0))}]
    set x [snake rl_${suffix}_ [expr {2*$half}] [expr {2*$count}] $x mop mon $tap]
    set x [expr {$x + 1.0}]
}
set vddi_rail_end [expr {$x + 2.0}]
draw::rect metal1 [expr {$row_end + 8.0}] $yt $vddi_rail_end [expr {$yt + 1.0}]

# ------------------------------------------------------ error amplifier
# a device of a leaf cell by its name
proc find_device {devices cell name} {
    foreach dev $devices {
        if {[dict get $dev name] eq $name} {
            return $dev
        }
    }
    error "$cell: no device $name"
}

# a net of a leaf cell inside the core: a port's net, or its own under prefix
proc port_net {ports prefix net} {
    if {[dict exists $ports $net]} {
        return [dict get $ports $net]
    }
    return $prefix$net
}

# nfets of a leaf cell side by side in the nfet band from x, sources on VSS
# drawn to the rail; returns the x after them
proc nfet_row {devices cell prefix names ports x} {
    global dn0
    foreach name $names {
        set dev [find_device $devices $cell $name]
        set l [dict get $dev l]
        set xc [expr {$x + ($l + 1.2)/2.0}]
        set g [draw::mos n $prefix$name [dict get $dev w] $l $xc $dn0 top]
        set nets [lmap key {d s g} {port_net $ports $prefix [dict get $dev $key]}]
        mos_terminals $g n {*}$nets {vss}
        set x [expr {$x + $l + 1.2}]
    }
    return $x
}

set x [expr {$vddi_rail_end + 4.0}]
set ea_start $x
set ea_ports {inp mon inn mop out eaout taila taila tailb tailb vss vss}
proc ea_net {net} {
    global ea_ports
    port_net $ea_ports ea_ $net
}
# load and output stage in the nfet band: MN1 MN2 MN2 MN1 around the centre
set x [nfet_row $erramp erramp ea_ {mn1a mn2a mn2b mn1b mn3} $ea_ports $x]
set ea_n_end $x
# input pair in the pfet band, halves A B B A, each half in its own well with
# its tap tied to its source (the well is the tail)
set x [expr {$ea_start + 1.0}]
foreach {name half} {mp1 a mp2 a mp2 b mp1 b} {
    set dev [find_device $erramp erramp $name]
    set l [dict get $dev l]
    set w [expr {[dict get $dev w]/2.0}]
    set tap0 [expr {$x + 0.3}]
    set xc [expr {$tap0 + 0.6 + 0.5 + 0.29 + $l/2.0}]
    set g [draw::mos p ea_$name$half $w $l $xc $dp0 bottom]
    set source [ea_net [dict get $dev s]]
    mos_terminals $g p [ea_net [dict get $dev d]] $source [ea_net [dict get $dev g]] {}
    draw::tap n $tap0 $dp0 [expr {$tap0 + 0.6}] [dict get $g hi]
    set ymid [expr {$dp0 + 1.2}]
    draw::hwire metal1 [expr {$tap0 + 0.3}] [dict get $g xl] $ymid 0.3
    set well_end [expr {$xc + $l/2.0 + 0.47 + 0.3}]
    draw::rect nwell $x [expr {$dp0 - 0.6}] $well_end [expr {[dict get $g hi] + 0.6}]
    set x [expr {$well_end + 1.5}]
}
set ea_p_end $x
# tail resistors in one snake, then the zero's resistor
set ea_res [leaf_passives erramp]
set rd_total 0.0
set rz_total 0.0
dict for {name size} $ea_res {
    if {[string match rd* $name]} {
        set rd_total [expr {$rd_total + [lindex $size 1]}]
    } elseif {[string match rz* $name]} {
        set rz_total [expr {$rz_total + [lindex $size 1]}]
    }
}
set x [expr {max($ea_n_end, $ea_p_end) + 2.0}]
set x [snake rd_ $rd_total [expr {2*int(ceil($rd_total/2/30.0))}] $x taila tailb]
set x [snake rz_ $rz_total [expr {2*int(ceil($rz_total/2/30.0))}] [expr {$x + 1.0}] ea_o1 ea_cz]
set ea_end $x

# ----------------------------------------------------------- pass device
set x [expr {$ea_end + 6.0}]
set pass_start $x
set pd_ports {gate pgate vddi vddi vdd vdd vss vss su su}
# start-up branch and driver in the nfet band
set x [nfet_row $passdev passdev pd_ {mn1 mn2 mn4} $pd_ports $x]
# in the pfet band, in one well on VDD: the start-up pull-up, the diode and
# the pass device
set pfets_start [expr {$x + 1.0}]
set x [expr {$pfets_start + 1.0}]
foreach {name pins} {mp3 {su vdd vddi} mpd {pd_pg vdd pd_pg}} {
    set dev [find_device $passdev passdev $name]
    set l [dict get $dev l]
    set xc [expr {$x + 1.2 + $l/2.0}]
    set g [draw::mos p pd_$name [dict get $dev w] $l $xc $dp0 bottom]
    mos_terminals $g p {*}$pins {vdd}
    set x [expr {$xc + $l/2.0 + 1.5}]
}
set dev [find_device $passdev passdev mp1]
set nf [dict get $dev nf]
set l [dict get $dev l]
set wf [expr {[dict get $dev w]/$nf}]
set half [expr {$nf*($l + 0.29)/2.0 + 0.325}]
set xc [expr {$x + 1.0 + $half}]
set g [draw::mos p pd_mp1 $wf $l $xc $dp0 bottom $nf]
set bar_y [expr {$yt + 1.9}]
set k 0
foreach xs [dict get $g strips] {
    if {[incr k] % 2} {
        # sources to the VDD rail
        draw::vwire metal1 $xs [expr {[dict get $g hi] - 0.1}] [expr {$yt + 0.1}] 0.23
    } else {
        # drains up over the rail to the drain bar
        draw::via1 $xs [expr {[dict get $g hi] - 0.3}]
        draw::vwire metal2 $xs [expr {[dict get $g hi] - 0.3}] $bar_y 0.32
    }
}
set gates [dict get $g gates]
draw::rect metal1 [lindex $gates 0] [dict get $g g0] [lindex $gates end] [dict get $g g1]
terminal pd_pg [lindex $gates 0] [expr {([dict get $g g0] + [dict get $g g1])/2.0}]
set pass_l [expr {$pfets_start - 0.5}]
set pass_r [expr {[dict get $g xr] + 1.0}]
draw::rect nwell [expr {$pass_l - 0.5}] [expr {$dp0 - 0.6}] [expr {$pass_r + 0.5}] [expr {$yt + 1.3}]
draw::tap n $pass_l [expr {$yt + 0.15}] $pass_r [expr {$yt + 0.85}]
draw::rect metal1 [expr {$pass_l - 0.5}] $yt [expr {$pass_r + 0.5}] [expr {$yt + 1.0}]
draw::pin vdd metal1 $pass_l $yt [expr {$pass_l + 1.0}] [expr {$yt + 1.0}]
# the drain bar runs left, out from under the decoupling, to the VDDI bus
set bus_end [expr {$pass_start - 2.0}]
draw::hwire metal2 [expr {$bus_end - 4.0}] [dict get $g xr] $bar_y 1.0
foreach dx {-1.0 -3.0} {
    draw::via2 [expr {$bus_end + $dx}] $bar_y
    draw::via3 [expr {$bus_end + $dx}] $bar_y
}
set pass_end [expr {$pass_r + 1.0}]

# ----------------------------------------------------------------- MIMs
# a cap_mim_m3_1 of w x l at lower left (x, y): the bottom plate (met3) fills
# the bounding box, w + 1.86 by l + 0.4; the top plate (met4) lies 0.4 inside
proc mim {name w l x y} {
    draw::device sky130_fd_pr__cap_mim_m3_1 $name $x $y w $w l $l
    dict create x0 $x y0 $y x1 [expr {$x + $w + 1.86}] y1 [expr {$y + $l + 0.4}] \
        xt [expr {$x + 0.4 + $w/2.0}] yt [expr {$y + 0.2 + $l/2.0}]
}

# the error amplifier's compensation, above the VDDI bus: top plates (cz)
# reach the channel through a met4 tongue and a via stack, the bottom plates
# (eaout) through a met3 tongue
set cc {}
dict for {name size} $ea_res {
    if {[string match cc* $name]} {
        lappend cc $name $size
    }
}
set cap_y0 [expr {$yt + 12.0}]
set k 0
set x $ea_start
foreach {name size} $cc {
    lassign $size w l
    set row [expr {$k / 3}]
    set col [expr {$k % 3}]
    set m [mim ea_$name $w $l [expr {$ea_start + $col*($w + 1.86)}] [expr {$cap_y0 + $row*($l + 1.0)}]]
    if {$row > 0} {
        draw::rect metal3 [dict get $m x0] [expr {[dict get $m y0] - 0.6}] [dict get $m x1] [dict get $m y0]
    }
    if {$row == 0} {
        # tongues below the first row
        set xt [free_x ea_cz [dict get $m xt] [expr {$cap_y0 - 2.0}] [track_y ea_cz]]
        draw::rect metal4 [expr {$xt - 1.0}] [expr {$cap_y0 - 2.5}] [expr {$xt + 1.0}] [expr {$cap_y0 + 1.0}]
        terminal ea_cz $xt [expr {$cap_y0 - 2.0}] m4
        set xb [free_x eaout [expr {[dict get $m x0] + 1.0}] [expr {$cap_y0 - 2.0}] [track_y eaout]]
        draw::rect metal3 [expr {$xb - 0.5}] [expr {$cap_y0 - 2.5}] [expr {$xb + 0.5}] [expr {$cap_y0 + 0.1}]
        terminal eaout $xb [expr {$cap_y0 - 2.0}] m3
    } else {
        # a met4 strap over the cap below joins the top plates of a column
        set xt [dict get $m xt]
        draw::rect metal4 [expr {$xt - 1.0}] [expr {$cap_y0 + 10.0}] [expr {$xt + 1.0}] [dict get $m yt]
    }
    incr k
}

# decoupling over the pass device: bottom plates on VSS, top plates on the
# VDDI bus; columns of caps joined by met4 straps over their top plates
set cd {}
dict for {name size} [leaf_passives passdev] {
    if {[string match cd* $name]} {
        lappend cd $name $size
    }
}
set count [expr {[llength $cd]/2}]
set rows 4
set array_x0 [expr {$pass_start - 0.5}]
set array_y0 [expr {$channel_top + 1.5}]
set k 0
set tops {}
foreach {name size} $cd {
    lassign $size w l
    set row [expr {$k % $rows}]
    set col [expr {$k / $rows}]
    set m [mim pd_$name $w $l [expr {$array_x0 + $col*($w + 1.86)}] [expr {$array_y0 + $row*($l + 1.0)}]]
    if {$row > 0} {
        draw::rect metal3 [dict get $m x0] [expr {[dict get $m y0] - 0.6}] [dict get $m x1] [dict get $m y0]
    }
    dict set tops $col $row $m
    incr k
}
set array_x1 [expr {$array_x0 + (($count + $rows - 1)/$rows)*($w + 1.86)}]
set array_y1 [expr {$array_y0 + $rows*($l + 1.0)}]
dict for {col caps} $tops {
    set first [dict get $caps 0]
    set last [dict get $caps [expr {[dict size $caps] - 1}]]
    set xt [dict get $first xt]
    draw::rect metal4 [expr {$xt - 2.0}] [dict get $first yt] [expr {$xt + 2.0}] [dict get $last yt]
}
# every top plate up to one met5 sheet over the array, which reaches down to
# the VDDI bus beside it
dict for {col caps} $tops {
    dict for {row m} $caps {
        draw::via4 [dict get $m xt] [dict get $m yt]
    }
}
draw::rect metal5 [expr {$array_x0 - 6.0}] $array_y0 [expr {$array_x1 - 0.5}] $array_y1
foreach dy {1.5 4.0 6.5} {
    draw::via4 [expr {$array_x0 - 3.0}] [expr {$yt + $dy}]
}
# VSS from the bottom plates: a met3 ledge under the array and risers to the rail
draw::rect metal3 [expr {$pass_end + 1.0}] [expr {$array_y0 - 1.2}] [expr {$array_x1 - 1.0}] [expr {$array_y0 + 0.2}]
for {set xv [expr {$pass_end + 2.0}]} {$xv < $array_x1 - 2.0} {set xv [expr {$xv + 10.0}]} {
    terminal vss $xv [expr {$array_y0 - 0.7}] m3
}
set core_end [expr {$array_x1 + 2.0}]

# ---------------------------------------------------------- channel wiring
# risers in met2 from each terminal to its track (VSS: to the rail), checked
# against each other before they are drawn
set risers {}
foreach t $terminals {
    lassign $t net x y layer
    if {$net eq "vss"} {
        set ty 0.5
    } else {
        set ty [track_y $net]
    }
    lappend risers [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $layer $y $ty]
}
set clashes 0
set sorted [lsort -real -index 1 $risers]
set n [llength $sorted]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $sorted $i] net_a xa a0 a1
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $sorted $j] net_b xb b0 b1
        if {$xb - $xa >= 0.45 + 0.14} {
            break
        }
        if {$net_a ne $net_b && $b0 < $a1 + 0.6 && $a0 < $b1 + 0.6} {
            puts stderr "clash: $net_a at x $xa ($a0 to $a1) and $net_b at x $xb ($b0 to $b1)"
            incr clashes
        }
    }
}
if {$clashes} {
    error "$clashes risers clash"
}
set spans {}
foreach r $risers {
    lassign $r net x y0 y1 layer y ty
    switch $layer {
        m1 {draw::via1 $x $y}
        m3 {draw::via2 $x $y}
        m4 {draw::via3 $x $y; draw::via2 $x $y}
    }
    draw::vwire metal2 $x $y0 $y1 0.32
    if {$net eq "vss"} {
        draw::via1 $x $ty
        continue
    }
    draw::via2 $x $ty
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
foreach net $nets {
    if {![dict exists $spans $net]} {
        # a net with one place only in this core (R_L's tap with one string)
        continue
    }
    lassign [dict get $spans $net] lo hi
    set ty [track_y $net]
    draw::hwire metal3 [expr {$lo - 0.3}] [expr {$hi + 0.3}] $ty 0.4
}

# --------------------------------------------------------- rails and buses
draw::rect metal1 -2.0 0.0 $core_end 1.0
draw::tap p -1.8 0.15 [expr {$core_end - 0.2}] 0.85
# VSS bus in met4 under the rail, VDDI bus in met4 over the upper rail, with
# stacks every 20 um
draw::rect metal4 -2.0 -9.0 $core_end -1.0
draw::rect metal4 -2.0 $yt [expr {$array_x0 - 1.0}] [expr {$yt + 8.0}]
for {set xv 1.0} {$xv < $core_end - 1.0} {set xv [expr {$xv + 20.0}]} {
    draw::stack $xv 0.5
    draw::rect metal4 [expr {$xv - 0.225}] -1.0 [expr {$xv + 0.225}] 0.7
}
for {set xv 1.0} {$xv < $row_end} {set xv [expr {$xv + 20.0}]} {
    draw::stack $xv [expr {$yt + 0.5}]
}

# ----------------------------------------------------------------- ports
draw::pin vss metal1 -2.0 0.0 -1.0 1.0
draw::pin vddi metal1 -2.0 $yt -1.0 [expr {$yt + 1.0}]
foreach net {vcm rtop rbot mop mon taila tailb eaout pgate su v1p v1n outp outn} {
    lassign [dict get $spans $net] lo hi
    set ty [track_y $net]
    draw::pin $net metal3 [expr {$lo - 0.3}] [expr {$ty - 0.2}] [expr {$lo + 0.3}] [expr {$ty + 0.2}]
}

# ----------------------------------------------------------------- output
select top cell
set out [file join $root build layout]
file mkdir $out
puts "core: [format %.1f [expr {$core_end + 2.0}]] um wide, [format %.1f [expr {$array_y1 + 9.0}]] um tall"
gds write [file join $out baregm_core.gds]
quit -noprompt
