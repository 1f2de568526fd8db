source [file join [file dirname [info script]] model_lib.tcl]

# long records of the model, outside CI:
#   tclsh scripts/model_records.tcl hd3|im|blocker -params FILE -vvp FILE -out DIR
# the model runs at a step of 1 ns and is read every 2 ns (4 ns for the
# blocker's spectrum); every record starts after the response has settled
namespace eval records {
    variable settle_us 15
}

# output of the model over record_us after the settling time, sampled every
# `every` ns
proc records::run {options name record_us every args} {
    variable settle_us
    set out [file join [dict get $options out] $name.txt]
    set stop [expr {$settle_us + $record_us}]
    if {[catch {exec vvp -n [dict get $options vvp] +model_params=[dict get $options params] \
            +model_step_ns=1 +every=$every +from_us=$settle_us +stop_us=$stop +out=$out {*}$args 2>@1} message]
            || [regexp -nocase {fatal|error} $message]} {
        error "vvp $name: $message"
    }
    lassign [filter::read_time $out vout] time vout
    set count [expr {int(round($record_us*1e3/$every))}]
    if {[llength $vout] < $count} {
        error "$name: [llength $vout] samples, expected $count"
    }
    lrange $vout 0 $count-1
}

# peak amplitude of the component at f in samples taken every `every` ns
proc records::amplitude {samples every f} {
    set w [expr {2*acos(-1)*$f*$every*1e-9}]
    expr {2.0*[cx::abs [model::goertzel $samples $w]]/[llength $samples]}
}

proc records::db {ratio} {
    if {$ratio <= 0} {
        error "no component to compare"
    }
    expr {20.0*log10($ratio)}
}

# third harmonic of a 1 MHz tone against its amplitude, 4 MHz range
proc records::hd3 {options} {
    set rows {}
    foreach mvpp {25 50 100 150 200 300 400 600 800} {
        set samples [records::run $options hd3_$mvpp 10 2 +f1=1e6 +a1=[expr {$mvpp*0.5e-3}]]
        set h1 [records::amplitude $samples 2 1e6]
        set h3 [records::amplitude $samples 2 3e6]
        lappend rows [list $mvpp [records::db [expr {$h3/$h1}]]]
    }
    set channel [open [file join [dict get $options out] hd3_amplitude.csv] w]
    puts $channel "amplitude_mvpp,hd3_dbc"
    foreach row $rows {
        puts $channel [format "%g,%.2f" {*}$row]
        puts [format "hd3_%gmvpp_dbc = %.2f" {*}$row]
    }
    close $channel
}

# two tones of equal amplitude in the passband: third-order products against
# one tone's output, 4 MHz range
proc records::im {options} {
    foreach pair {{0.9e6 1.1e6 10} {3.0e6 3.2e6 5}} {
        lassign $pair f1 f2 period
        foreach mvpp {100 200} {
            set name im_[expr {int($f1/1e5)}]_$mvpp
            set a [expr {$mvpp*0.5e-3}]
            set samples [records::run $options $name [expr {2*$period}] 2 +f1=$f1 +a1=$a +f2=$f2 +a2=$a]
            set tone [expr {max([records::amplitude $samples 2 $f1], [records::amplitude $samples 2 $f2])}]
            set low [records::amplitude $samples 2 [expr {2*$f1 - $f2}]]
            set high [records::amplitude $samples 2 [expr {2*$f2 - $f1}]]
            puts [format "%s_im3_dbc = %.2f" $name [records::db [expr {max($low, $high)/$tone}]]]
        }
    }
}

# a 1 MHz tone with a blocker at twice the edge, 4 MHz range: 65536 samples
# 4 ns apart, both tones on whole bins; the tone's gain against a run
# without the blocker, the blocker's rejection, and the largest other line
proc records::blocker {options} {
    package require math::fourier
    set count 65536
    set every 4
    set record_us [expr {$count*$every*1e-3}]
    set bin [expr {1e9/($count*$every)}]
    set f1 [expr {262*$bin}]
    set fb [expr {2097*$bin}]
    set a1 0.1
    set ab 0.3

    set alone [records::run $options blocker_alone 20 2 +f1=$f1 +a1=$a1]
    set gain_alone [expr {[records::amplitude $alone 2 $f1]/$a1}]
    set samples [records::run $options blocker $record_us $every +f1=$f1 +a1=$a1 +f2=$fb +a2=$ab]
    set spectrum [math::fourier::dft [lmap x $samples {list $x 0.0}]]
    set lines {}
    for {set k 1} {$k < $count/2} {incr k} {
        lappend lines [expr {2.0*[cx::abs [lindex $spectrum $k]]/$count}]
    }
    set tone [lindex $lines 261]
    set blocked [lindex $lines 2096]
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k < $count/2} {incr k} {
        if {$k == 262 || $k == 2097} {
            continue
        }
        if {[lindex $lines $k-1] > $spur} {
            set spur [lindex $lines $k-1]
            set spur_bin $k
        }
    }
    set channel [open [file join [dict get $options out] blocker_spectrum.csv] w]
    puts $channel "frequency_mhz,level_dbv"
    for {set k 1} {$k < $count/2 && $k*$bin <= 50e6} {incr k} {
        puts $channel [format "%.6f,%.2f" [expr {$k*$bin/1e6}] [expr {20*log10(max([lindex $lines $k-1], 1e-15))}]]
    }
    close $channel
    puts [format "blocker_tone_mhz = %.5f" [expr {$f1/1e6}]]
    puts [format "blocker_mhz = %.5f" [expr {$fb/1e6}]]
    puts [format "blocker_desense_db = %.4f" [records::db [expr {($tone/$a1)/$gain_alone}]]]
    puts [format "blocker_rejection_db = %.2f" [records::db [expr {($tone/$a1)/($blocked/$ab)}]]]
    puts [format "blocker_spur_dbc = %.2f" [records::db [expr {$spur/$tone}]]]
    puts [format "blocker_spur_mhz = %.5f" [expr {$spur_bin*$bin/1e6}]]
}

filter::main {
    set record [lindex $argv 0]
    if {$record ni {hd3 im blocker}} {
        error "usage: model_records.tcl hd3|im|blocker -params FILE -vvp FILE -out DIR"
    }
    set options {}
    foreach {option value} [lrange $argv 1 end] {
        if {$option ni {-params -vvp -out}} {
            error "unknown option $option"
        }
        dict set options [string range $option 1 end] $value
    }
    foreach key {params vvp out} {
        if {![dict exists $options $key]} {
            error "option -$key not given"
        }
    }
    foreach key {params vvp} {
        if {![file isfile [dict get $options $key]]} {
            error "[dict get $options $key]: missing file"
        }
    }
    file mkdir [dict get $options out]
    records::$record $options
}
