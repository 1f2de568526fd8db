namespace eval cx {}
namespace eval filter {
    variable edge_ratio 0.935
    variable db3 [expr {10.0*log10(2.0)}]
    variable f_start 1e4
}

# complex numbers as {re im}
proc cx::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc cx::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc cx::scale {a k} {
    lassign $a ar ai
    list [expr {$k*$ar}] [expr {$k*$ai}]
}

proc cx::abs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc cx::arg {a} {
    lassign $a ar ai
    expr {atan2($ai, $ar)}
}

proc cx::sqrt {a} {
    lassign $a ar ai
    set r [expr {hypot($ar, $ai)}]
    set re [expr {sqrt(($r + $ar)/2.0)}]
    set im [expr {sqrt(max(0.0, ($r - $ar)/2.0))}]
    if {$ai < 0} {
        set im [expr {-$im}]
    }
    list $re $im
}

proc cx::exp {a} {
    lassign $a ar ai
    set m [expr {exp($ar)}]
    list [expr {$m*cos($ai)}] [expr {$m*sin($ai)}]
}

proc cx::log {a} {
    list [expr {log([cx::abs $a])}] [cx::arg $a]
}

proc cx::cos {a} {
    lassign $a ar ai
    list [expr {cos($ar)*cosh($ai)}] [expr {-sin($ar)*sinh($ai)}]
}

proc cx::sin {a} {
    lassign $a ar ai
    list [expr {sin($ar)*cosh($ai)}] [expr {cos($ar)*sinh($ai)}]
}

# principal branch, acos(w) = -j log(w + j sqrt(1 - w^2))
proc cx::acos {a} {
    set root [cx::sqrt [cx::sub {1.0 0.0} [cx::mul $a $a]]]
    lassign [cx::log [cx::add $a [cx::mul {0.0 1.0} $root]]] lr li
    list $li [expr {-$lr}]
}

# inputs
proc filter::input {name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return [file join [pwd] $name]
}

proc filter::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# an ngspice wrdata table with a header row of vector names; an operating
# point gives one data row, a sweep at least two
proc filter::read_table {path {least 2}} {
    set name [file tail $path]
    if {![file isfile $path]} {
        error "$name: missing file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend rows $line
        }
    }
    if {[llength $rows] < $least + 1} {
        error [expr {$least == 1 ? "$name: no data rows" : "$name: fewer than two data rows"}]
    }

    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    set columns_seen {}
    foreach column $names {
        if {[filter::is_number $column]} {
            error "$name: no header row of vector names"
        }
        if {[dict exists $columns_seen $column]} {
            error "$name: column $column appears twice"
        }
        dict set columns_seen $column 1
    }
    set width [llength $names]

    set data [lrepeat $width {}]
    set number 1
    foreach line [lrange $rows 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$name: line $number has [llength $fields] fields, the header $width"
        }
        set index 0
        foreach value $fields {
            if {![filter::is_number $value]} {
                error "$name: line $number: non-numeric value '$value'"
            }
            lset data $index end+1 [expr {double($value)}]
            incr index
        }
    }

    set table [dict create file $name names $names]
    foreach column $names values $data {
        dict set table column $column $values
    }
    return $table
}

proc filter::column {table column} {
    if {![dict exists $table column $column]} {
        error "[dict get $table file]: no column $column (has [dict get $table names])"
    }
    dict get $table column $column
}

proc filter::scale {table} {
    filter::column $table [lindex [dict get $table names] 0]
}

proc filter::check_increasing {values what} {
    set previous {}
    foreach value $values {
        if {$previous ne "" && !($value > $previous)} {
            error "$what is not increasing ($previous then $value)"
        }
        set previous $value
    }
}

# an ac table: frequency and gain in dB, frequency positive and increasing
proc filter::read_gain {path {column gdb}} {
    set table [filter::read_table $path]
    set frequency [filter::scale $table]
    set gain [filter::column $table $column]
    filter::check_increasing $frequency "[dict get $table file]: frequency"
    if {[lindex $frequency 0] <= 0} {
        error "[dict get $table file]: frequency not positive"
    }
    list $frequency $gain
}

proc filter::logs {values} {
    lmap value $values {expr {log($value)}}
}

# interpolation
proc filter::segment {xs x} {
    set n [llength $xs]
    set low 0
    set high [expr {$n - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x outside [lindex $xs 0] to [lindex $xs end]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# cubic through the four samples around segment i, linear for short tables
proc filter::local_cubic {xs ys i x} {
    set n [llength $xs]
    if {$n < 4} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $i+1]
        set y0 [lindex $ys $i]
        set y1 [lindex $ys $i+1]
        return [expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}]
    }
    set first [expr {min(max($i - 1, 0), $n - 4)}]
    set nodes [lrange $xs $first $first+3]
    set result 0.0
    for {set k 0} {$k < 4} {incr k} {
        set term [lindex $ys $first+$k]
        set xk [lindex $nodes $k]
        for {set m 0} {$m < 4} {incr m} {
            if {$m != $k} {
                set xm [lindex $nodes $m]
                set term [expr {$term*($x - $xm)/($xk - $xm)}]
            }
        }
        set result [expr {$result + $term}]
    }
    return $result
}

proc filter::interp {xs ys x} {
    filter::local_cubic $xs $ys [expr {min([filter::segment $xs $x], [llength $xs] - 2)}] $x
}

# first fall of ys through level at or after index start, in x
proc filter::crossing_down {xs ys level {start 0}} {
    set n [llength $xs]
    for {set i $start} {$i < $n - 1} {incr i} {
        set y0 [lindex $ys $i]
        set y1 [lindex $ys $i+1]
        if {$y0 >= $level && $y1 < $level} {
            set low [lindex $xs $i]
            set high [lindex $xs $i+1]
            for {set step 0} {$step < 60} {incr step} {
                set middle [expr {0.5*($low + $high)}]
                if {[filter::local_cubic $xs $ys $i $middle] >= $level} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            return [expr {0.5*($low + $high)}]
        }
    }
    error "no fall through $level found"
}

# lowest and highest value over [low, high], with the ends interpolated and
# each sampled extremum refined on the local cubics of its two segments
proc filter::extremes {xs ys low high} {
    set values [list [filter::interp $xs $ys $low] [filter::interp $xs $ys $high]]
    set n [llength $xs]
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $xs $i]
        if {$x <= $low || $x >= $high} {
            continue
        }
        set y [lindex $ys $i]
        lappend values $y
        if {$i == 0 || $i == $n - 1} {
            continue
        }
        set sign [expr {$y - [lindex $ys $i-1]}]
        if {$sign*([lindex $ys $i+1] - $y) < 0} {
            foreach segment [list [expr {$i - 1}] $i] {
                set a [expr {max($low, [lindex $xs $segment])}]
                set b [expr {min($high, [lindex $xs $segment+1])}]
                lappend values [filter::peak $xs $ys $segment $a $b [expr {$sign > 0 ? 1 : -1}]]
            }
        }
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# extreme of the local cubic on [a, b] by golden section, sign 1 for a maximum
proc filter::peak {xs ys segment a b sign} {
    set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
    for {set step 0} {$step < 60} {incr step} {
        set c [expr {$b - $ratio*($b - $a)}]
        set d [expr {$a + $ratio*($b - $a)}]
        if {$sign*[filter::local_cubic $xs $ys $segment $c] > $sign*[filter::local_cubic $xs $ys $segment $d]} {
            set b $d
        } else {
            set a $c
        }
    }
    filter::local_cubic $xs $ys $segment [expr {0.5*($a + $b)}]
}

# edge, ripple and stopband
proc filter::edge {frequency gain} {
    variable edge_ratio
    variable db3
    variable f_start
    if {[lindex $frequency 0] > $f_start*(1 + 1e-9)} {
        error "lowest frequency [format %g [lindex $frequency 0]] Hz is above [format %g $f_start] Hz"
    }
    set lf [filter::logs $frequency]
    set g0 [filter::interp $lf $gain [expr {log($f_start)}]]
    set start [filter::segment $lf [expr {log($f_start)}]]
    if {[catch {filter::crossing_down $lf $gain [expr {$g0 - $db3}] $start} x3]} {
        error "gain never falls 3 dB below its value at [format %g $f_start] Hz"
    }
    set f3 [expr {exp($x3)}]
    dict create g0 $g0 f3 $f3 fp [expr {$edge_ratio*$f3}]
}

proc filter::ripple {frequency gain fp} {
    variable f_start
    lassign [filter::extremes [filter::logs $frequency] $gain [expr {log($f_start)}] [expr {log($fp)}]] low high
    expr {$high - $low}
}

proc filter::stopband {frequency gain fp g0} {
    set top [expr {10.0*$fp}]
    if {[lindex $frequency end] < $top*(1 - 1e-9)} {
        error "highest frequency [format %g [lindex $frequency end]] Hz is below 10 f_p ([format %g $top] Hz)"
    }
    set top [expr {min($top, [lindex $frequency end])}]
    lassign [filter::extremes [filter::logs $frequency] $gain [expr {log(1.6*$fp)}] [expr {log($top)}]] low high
    expr {$g0 - $high}
}

proc filter::ac_figures {path} {
    lassign [filter::read_gain $path] frequency gain
    set name [file tail $path]
    if {[catch {filter::edge $frequency $gain} edge]} {
        error "$name: $edge"
    }
    set fp [dict get $edge fp]
    if {[catch {filter::stopband $frequency $gain $fp [dict get $edge g0]} stop]} {
        error "$name: $stop"
    }
    dict create fp $fp g0 [dict get $edge g0] \
        ripple [filter::ripple $frequency $gain $fp] stop $stop
}

# largest |gain step - gain ref| in dB from f_start to fp, at the reference's
# frequencies, the step run interpolated in log f
proc filter::gain_change {reference step fp} {
    variable f_start
    lassign $reference frequency gain
    lassign $step step_frequency step_gain
    set lf [filter::logs $frequency]
    set step_lf [filter::logs $step_frequency]
    set points [list [expr {log($f_start)}] [expr {log($fp)}]]
    foreach x $lf {
        if {$x > log($f_start) && $x < log($fp)} {
            lappend points $x
        }
    }
    set worst 0.0
    foreach x $points {
        set a [filter::interp $lf $gain $x]
        if {[catch {filter::interp $step_lf $step_gain $x} b]} {
            error "step run does not cover [format %g [expr {exp($x)}]] Hz"
        }
        set worst [expr {max($worst, abs($b - $a))}]
    }
    return $worst
}

# fourier amplitude over an exact number of common periods
proc filter::window {time settle frequencies} {
    set base [lindex $frequencies 0]
    foreach f $frequencies {
        set base [expr {min($base, $f)}]
    }
    set period {}
    for {set k 1} {$k <= 1000} {incr k} {
        set length [expr {$k/$base}]
        set whole 1
        foreach f $frequencies {
            set cycles [expr {$length*$f}]
            if {abs($cycles - round($cycles)) > 1e-6} {
                set whole 0
            }
        }
        if {$whole} {
            set period $length
            break
        }
    }
    if {$period eq ""} {
        error "no common period for $frequencies Hz"
    }
    set span [expr {[lindex $time end] - $settle}]
    if {$settle < [lindex $time 0]} {
        error "settle time $settle s is before the record starts"
    }
    set count [expr {int(floor($span/$period + 1e-9))}]
    if {$count < 1} {
        error "record ends at [lindex $time end] s, before settle time $settle s plus one period of [format %.4g $period] s"
    }
    list $settle [expr {min($settle + $count*$period, [lindex $time end])}]
}

# resample on a uniform grid by local cubics, then sum; exact for the
# harmonics below half the resampling rate
proc filter::fourier {time values start stop frequencies} {
    set count [llength $time]
    set fmax [tcl::mathfunc::max {*}$frequencies]
    set samples [expr {max(2048, 4*$count, int(ceil(64*$fmax*($stop - $start))))}]
    set step [expr {($stop - $start)/$samples}]
    set uniform {}
    set i 0
    for {set k 0} {$k < $samples} {incr k} {
        set t [expr {$start + $k*$step}]
        while {$i < $count - 2 && [lindex $time $i+1] <= $t} {
            incr i
        }
        lappend uniform [filter::local_cubic $time $values $i $t]
    }
    set result {}
    foreach f $frequencies {
        set re 0.0
        set im 0.0
        set w [expr {2*acos(-1)*$f*$step}]
        set k 0
        foreach value $uniform {
            set re [expr {$re + $value*cos($w*$k)}]
            set im [expr {$im - $value*sin($w*$k)}]
            incr k
        }
        lappend result [list [expr {2.0*$re/$samples}] [expr {2.0*$im/$samples}]]
    }
    return $result
}

proc filter::read_time {path columns} {
    set table [filter::read_table $path]
    set time [filter::scale $table]
    filter::check_increasing $time "[dict get $table file]: time"
    set result [list $time]
    foreach column $columns {
        lappend result [filter::column $table $column]
    }
    return $result
}

# integrated noise, trapezoid in linear f on the power spectrum
proc filter::noise_rms {frequency density low high} {
    if {[lindex $frequency 0] > $low*(1 + 1e-9) || [lindex $frequency end] < $high*(1 - 1e-9)} {
        error "spectrum covers [format %g [lindex $frequency 0]] to [format %g [lindex $frequency end]] Hz, not [format %g $low] to [format %g $high] Hz"
    }
    set power [lmap value $density {expr {$value*$value}}]
    expr {sqrt([filter::integrate $frequency $power $low $high])}
}

proc filter::linear {xs ys x} {
    set i [expr {min([filter::segment $xs $x], [llength $xs] - 2)}]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}
}

# loop gain from the probe at the loop break:
#   vprobe x y dc 0 ac 1 or 0   (+ node x faces the loop input, y the driver)
#   iprobe 0 x dc 0 ac 0 or 1   (current into x)
# loop.txt columns: frequency vv_re vv_im ii_re ii_im, where vv = v(x) with
# the voltage source excited and ii = i(vprobe) with the current source
# excited, both at 1 (ac). Middlebrook's double injection, with
# Tv = -v(y)/v(x) and Ti = -i(y)/i(x), gives T = (Tv Ti - 1)/(Tv + Ti + 2),
# which reduces to T/(1 + T) = ii - vv for unit injections.
proc filter::loop_gain {vv ii} {
    set ratio [cx::sub $ii $vv]
    cx::div $ratio [cx::sub {1.0 0.0} $ratio]
}

proc filter::unwrap {phases} {
    set result {}
    set previous {}
    foreach phase $phases {
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

# phase and gain margin of T(f); note is set when the gain margin is taken at
# the last frequency for lack of a -180 deg crossing
proc filter::margins {frequency loop} {
    set pi [expr {acos(-1)}]
    set magnitude [lmap t $loop {expr {20.0*log10([cx::abs $t])}}]
    set phase [filter::unwrap [lmap t $loop {expr {[cx::arg $t]*180.0/$pi}}]]
    if {abs([lindex $phase 0]) > 90.0} {
        error "loop gain at [lindex $frequency 0] Hz has phase [format %.1f [lindex $phase 0]] deg, not negative feedback (probe reversed?)"
    }
    set lf [filter::logs $frequency]
    if {[lindex $magnitude 0] <= 0} {
        error "loop gain is below 1 at the lowest frequency"
    }
    if {[catch {filter::crossing_down $lf $magnitude 0.0} crossover]} {
        error "loop gain never falls through 1"
    }
    set start [filter::segment $lf $crossover]
    set pm [expr {180.0 + [filter::interp $lf $phase $crossover]}]
    set fc [expr {exp($crossover)}]

    set note ""
    if {[filter::interp $lf $phase $crossover] <= -180.0} {
        set x180 $crossover
    } elseif {[catch {filter::crossing_down $lf $phase -180.0 $start} x180]} {
        set last [lindex $frequency end]
        if {$last < 100.0*$fc} {
            error "phase never reaches -180 deg and the last frequency is under 100 times the crossover ([format %.4g $fc] Hz)"
        }
        set x180 [lindex $lf end]
        set note "phase never reaches -180 deg; gain margin taken at [format %.4g $last] Hz"
    }
    set gm [expr {-[filter::interp $lf $magnitude $x180]}]
    dict create pm $pm gm $gm fc $fc note $note
}

# start-up of the rail after the supply ramp begins at t0
proc filter::startup {time rail current t0 {tail 2e-6} {band 0.01}} {
    set end [lindex $time end]
    if {$end - $tail <= $t0} {
        error "record ends at $end s, too short to average the last [format %g $tail] s after t0"
    }
    set final [filter::mean $time $rail [expr {$end - $tail}] $end]
    set supply [filter::mean $time $current [expr {$end - $tail}] $end]
    set limit [expr {abs($final)*$band}]

    set last_out -1
    set i 0
    foreach t $time v $rail {
        if {$t >= $t0 && abs($v - $final) > $limit} {
            set last_out $i
        }
        incr i
    }
    if {$last_out < 0} {
        error "rail never leaves the [expr {100*$band}]% band after t0, so no start-up was recorded"
    }
    if {$last_out == [llength $time] - 1} {
        error "rail never settles within [expr {100*$band}]% of its final value"
    }
    set ta [lindex $time $last_out]
    set tb [lindex $time $last_out+1]
    set ea [expr {abs([lindex $rail $last_out] - $final)}]
    set eb [expr {abs([lindex $rail $last_out+1] - $final)}]
    set settled [expr {$ta + ($tb - $ta)*($ea - $limit)/($ea - $eb)}]
    if {$settled > $end - $tail} {
        error "rail settles at $settled s, inside the averaging window"
    }
    dict create time [expr {$settled - $t0}] final $final current $supply
}

# the logic's ready pin against its own supply: the time it first rises above
# half the supply after it has been below it; a pin that is high before it was
# ever low, never rises, or falls again is an error, since none of those is a
# start-up. Below 0.5 V of supply the logic has no levels, so those points
# are not judged
proc filter::ready {time level supply {least 0.5}} {
    set rise {}
    set low 0
    set previous {}
    foreach t $time v $level s $supply {
        set margin [expr {$v - 0.5*$s}]
        if {$s < $least} {
            if {$rise ne {}} {
                error "supply falls below $least V at $t s after ready rose"
            }
            set previous {}
            continue
        }
        if {$rise eq {}} {
            if {$margin < 0} {
                set low 1
            } elseif {$margin > 0} {
                if {!$low || $previous eq {}} {
                    error "ready is high at the start of the record"
                }
                lassign $previous ta ma
                set rise [expr {$ta + ($t - $ta)*$ma/($ma - $margin)}]
            }
        } elseif {$margin <= 0} {
            error "ready falls again at $t s after rising at $rise s"
        }
        set previous [list $t $margin]
    }
    if {$rise eq {}} {
        error "ready never rises"
    }
    return $rise
}

# gaussian elimination with partial pivoting
proc filter::solve {matrix vector} {
    set n [llength $vector]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $col] == 0.0} {
            error "singular matrix"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $col]
        lset vector $col [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $col]/[lindex $matrix $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor*[lindex $matrix $col $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor*[lindex $vector $col]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k]*[lindex $x $k]}]
        }
        lset x $row [expr {$sum/[lindex $matrix $row $row]}]
    }
    return $x
}

# trapezoid integral over [a, b], with the ends interpolated
proc filter::integrate {xs ys a b} {
    set points [list [list $a [filter::linear $xs $ys $a]]]
    foreach x $xs y $ys {
        if {$x > $a && $x < $b} {
            lappend points [list $x $y]
        }
    }
    lappend points [list $b [filter::linear $xs $ys $b]]
    set total 0.0
    foreach p [lrange $points 0 end-1] q [lrange $points 1 end] {
        lassign $p xa ya
        lassign $q xb yb
        set total [expr {$total + 0.5*($ya + $yb)*($xb - $xa)}]
    }
    return $total
}

# time average by trapezoid over [a, b]
proc filter::mean {time values a b} {
    expr {[filter::integrate $time $values $a $b]/($b - $a)}
}

# command line -name value pairs, else SIGNOFF_NAME, else the default; an
# empty default means the option must be given
proc filter::options {argv defaults} {
    set result $defaults
    dict for {key value} $defaults {
        set variable SIGNOFF_[string toupper $key]
        if {[info exists ::env($variable)] && $::env($variable) ne ""} {
            dict set result $key $::env($variable)
        }
    }
    if {[llength $argv] % 2} {
        error "options come in pairs: $argv"
    }
    foreach {option value} $argv {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $key]} {
            error "unknown option $option (known: [lmap k [dict keys $defaults] {string cat - $k}])"
        }
        dict set result $key $value
    }
    dict for {key value} $result {
        if {$value eq ""} {
            error "option -$key not given (nor SIGNOFF_[string toupper $key])"
        }
        if {![filter::is_number $value]} {
            error "option -$key needs a number, got '$value'"
        }
    }
    return $result
}

# a file that holds one number and nothing else
proc filter::read_number {path} {
    if {![file exists $path]} {
        error "[file tail $path]: missing file"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {![filter::is_number $text] || $text <= 0} {
        error "[file tail $path]: not a positive number: '$text'"
    }
    return $text
}

proc filter::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

# runs a post script's body; any error goes to stderr with exit code 1
proc filter::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}

# rail under a signal burst that starts at t0: the rail is averaged over one
# signal period, so its ripple at the signal's harmonics drops out; step is the
# largest excursion of that mean from its value before the burst, shift its
# final change, and settle the time from t0 until it stays within band of its
# final value
proc filter::burst {time rail t0 period {band 1e-3}} {
    set start [lindex $time 0]
    set end [lindex $time end]
    if {$t0 - $period < $start} {
        error "burst at $t0 s leaves less than one period before it"
    }
    if {$end < $t0 + 5*$period} {
        error "record ends at $end s, too short after the burst at $t0 s"
    }
    set before [filter::mean $time $rail [expr {$t0 - $period}] $t0]

    set points 40
    set step [expr {$period/$points}]
    set uniform {}
    set count [expr {int(floor(($end - $start)/$step + 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend uniform [filter::linear $time $rail [expr {$start + $k*$step}]]
    }
    set times {}
    set means {}
    set sum 0.0
    for {set k 0} {$k <= $count} {incr k} {
        set sum [expr {$sum + [lindex $uniform $k]}]
        if {$k >= $points} {
            set sum [expr {$sum - [lindex $uniform $k-$points]}]
            lappend times [expr {$start + $k*$step}]
            lappend means [expr {$sum/$points}]
        }
    }
    set final [lindex $means end]

    set step_size 0.0
    set last_out {}
    foreach t $times mean $means {
        if {$t < $t0} {
            continue
        }
        if {abs($mean - $before) > abs($step_size)} {
            set step_size [expr {$mean - $before}]
        }
        if {abs($mean - $final) > $band} {
            set last_out $t
        }
    }
    if {$last_out ne "" && $last_out > $end - 2*$period} {
        error "rail still moves by more than $band V in the last two periods"
    }
    set settle [expr {$last_out eq "" ? 0.0 : $last_out - $t0}]
    dict create before $before final $final step $step_size shift [expr {$final - $before}] settle $settle
}
