source [file join [file dirname [info script]] common.tcl]

# a runs folder laid out as make datasheet-sims leaves it, from case files;
# files is {path_in_runs case ...}, and every run gets its run.txt
proc runs {name files} {
    set folder [file join $::scratch_dir $name]
    file mkdir $folder
    foreach {target source} $files {
        file mkdir [file dirname [file join $folder $target]]
        file copy -force [case $source] [file join $folder $target]
    }
    foreach run {ac_corners ac_temp startup psrr_corners} {
        if {[file isdirectory [file join $folder runs $run]]} {
            set channel [open [file join $folder runs $run run.txt] w]
            puts $channel "stand-in run $run"
            close $channel
        }
    }
    return $folder
}

proc corners {{skip {}}} {
    set files {runs/ac_corners/values.csv ds_values_corners.csv}
    foreach corner {tt ss_cold ff_hot} {
        foreach span {hi lo vlo} source {proto_4mhz.txt proto_2mhz.txt proto_1mhz.txt} {
            if {"$corner/$span" ne $skip} {
                lappend files runs/ac_corners/ac/$corner/ac_$span.txt $source
            }
        }
    }
    return $files
}

# supply-rejection runs at the three corners, nominal and eight samples each,
# all flat but for the named run folders, {where case ...}
proc rejection {{special {}}} {
    set files {}
    foreach corner {tt ss_cold ff_hot} {
        foreach where [concat $corner [lmap k {1 2 3 4 5 6 7 8} {string cat $corner _sample_ $k}]] {
            set source ds_psrr_flat.txt
            if {[dict exists $special $where]} {
                set source [dict get $special $where]
            }
            if {$source ne ""} {
                lappend files runs/psrr_corners/psrr/$where/psrr_curves.txt $source
            }
        }
    }
    return $files
}

# plots.py reads and summarises without drawing; returns exit code, the
# summary lines that match pattern, and the first line of stderr
proc check {folder plot pattern args} {
    set python [auto_execok python3]
    if {$python eq ""} {
        error "python3 not found"
    }
    set code [catch {exec {*}$python [file join $::scripts_dir plots.py] --check \
        --runs [file join $folder runs] --model [file join $folder model] {*}$args $plot 2> [file join $folder err.txt]} out]
    if {$code} {
        regsub {\n?child process exited abnormally$} $out "" out
    }
    set channel [open [file join $folder err.txt] r]
    set err [lindex [split [string trim [read $channel]] \n] 0]
    close $channel
    list $code [lsearch -all -inline [split $out \n] $pattern] $err
}

test plots-1.1 {response: three ranges at three corners with their edges} -body {
    check [runs r11 [corners]] response *
} -result {0 {{response tt hi: 371 points, gain at 10000 Hz -6.021 dB, edge 4 MHz} {response tt lo: 371 points, gain at 10000 Hz -6.021 dB, edge 2 MHz} {response tt vlo: 371 points, gain at 10000 Hz -6.021 dB, edge 1 MHz} {response ss_cold hi: 371 points, gain at 10000 Hz -6.021 dB, edge 5.3 MHz} {response ss_cold lo: 371 points, gain at 10000 Hz -6.021 dB, edge 2.65 MHz} {response ss_cold vlo: 371 points, gain at 10000 Hz -6.021 dB, edge 1.33 MHz} {response ff_hot hi: 371 points, gain at 10000 Hz -6.021 dB, edge 3 MHz} {response ff_hot lo: 371 points, gain at 10000 Hz -6.021 dB, edge 1.5 MHz} {response ff_hot vlo: 371 points, gain at 10000 Hz -6.021 dB, edge 0.75 MHz}} {}}

# drift against 1.8 V, 27 C: +4 % at -40 C and 1.8 V, 1 % a 0.18 V step
test plots-2.1 {edge against temperature: drift sign and size} -body {
    check [runs r21 {runs/ac_temp/values.csv ds_values_temp.csv}] edge_temperature {*C: drift*} 
} -match glob -result {0 {{edge_temperature hi 1.62 V -40 C: drift +3.00%} {edge_temperature hi 1.62 V 27 C: drift -1.00%} {edge_temperature hi 1.62 V 85 C: drift -4.46%} {edge_temperature hi 1.8 V -40 C: drift +4.00%} {edge_temperature hi 1.8 V 27 C: drift +0.00%} {edge_temperature hi 1.8 V 85 C: drift -3.46%} {edge_temperature hi 1.98 V -40 C: drift +5.00%} {edge_temperature hi 1.98 V 27 C: drift +1.00%} {edge_temperature hi 1.98 V 85 C: drift -2.46%} * {edge_temperature vlo 1.98 V 85 C: drift -2.46%}} {}}

test plots-3.1 {hd3 at 200 mVpp between two points of the model's sweep} -body {
    check [runs r31 {model/hd3_amplitude.csv ds_hd3_amplitude.csv}] hd3_amplitude *
} -result {0 {{hd3_amplitude: 5 points, -56.00 dBc at 200 mVpp}} {}}

test plots-4.1 {start-up with ready} -body {
    check [runs r41 {runs/startup/startup/tt/startup.txt startup_ready.txt}] startup *
} -result {0 {{startup: 298 points to 60 us, vddi 1.2 V, idd 0.45 mA, ready 1.8 V at the end}} {}}

test plots-4.2 {start-up without ready, when asked} -body {
    check [runs r42 {runs/startup/startup/tt/startup.txt startup_exp.txt}] startup * --no-ready
} -match glob -result {0 {{startup: * points to 60 us, vddi 1.2 V, idd 0.45 mA, no ready}} {}}

# missing or garbled input
test plots-5.1 {start-up without a ready column fails} -body {
    check [runs r51 {runs/startup/startup/tt/startup.txt startup_noready_column.txt}] startup *
} -match glob -result {1 {} {plots.py: startup: *startup.txt: no column ready (has time vddi idd)}}

test plots-5.2 {a missing range at one corner fails} -body {
    check [runs r52 [corners ff_hot/lo]] response *
} -match glob -result {1 {} {plots.py: response: *ff_hot/ac_lo.txt: missing file}}

test plots-5.3 {a non-numeric gain fails} -body {
    check [runs r53 [concat [corners tt/hi] {runs/ac_corners/ac/tt/ac_hi.txt ac_nan.txt}]] response *
} -match glob -result {1 {} {plots.py: response: *tt/ac_hi.txt: line * non-numeric value *}}

test plots-5.4 {a frequency that is not increasing fails} -body {
    check [runs r54 [concat [corners tt/hi] {runs/ac_corners/ac/tt/ac_hi.txt ac_nonmono.txt}]] response *
} -match glob -result {1 {} {plots.py: response: *tt/ac_hi.txt: frequency is not increasing}}

test plots-5.5 {a supply line short of 85 C fails} -body {
    check [runs r55 {runs/ac_temp/values.csv ds_values_temp_short.csv}] edge_temperature *
} -match glob -result {1 {} {plots.py: edge_temperature: *edge_hi at 1.62 V does not span -40 to 85 C*}}

test plots-5.6 {missing model sweep fails} -body {
    check [runs r56 {}] hd3_amplitude *
} -match glob -result {1 {} {plots.py: hd3_amplitude: *model/hd3_amplitude.csv: missing file}}

test plots-5.7 {model sweep with another header fails} -body {
    check [runs r57 {model/hd3_amplitude.csv ds_hd3_header.csv}] hd3_amplitude *
} -match glob -result {1 {} {plots.py: hd3_amplitude: *hd3_amplitude.csv: header is not amplitude_mvpp,hd3_dbc}}

test plots-6.1 {supply rejection: the worst sample at each frequency, whichever sample it is} -body {
    check [runs r61 [rejection {tt_sample_2 ds_psrr_peak1m.txt tt_sample_5 ds_psrr_peak100k.txt
        ss_cold_sample_8 ds_psrr_peak100k.txt ss_cold_sample_1 ds_psrr_peak1m.txt}]] supply_rejection *
} -result {0 {{supply_rejection tt: 61 points, vddi at most -25.00 dB, output at most -90.00 dB nominal, -45.00 dB in 8 samples} {supply_rejection ss_cold: 61 points, vddi at most -25.00 dB, output at most -90.00 dB nominal, -45.00 dB in 8 samples} {supply_rejection ff_hot: 61 points, vddi at most -25.00 dB, output at most -90.00 dB nominal, -90.00 dB in 8 samples}} {}}

test plots-6.2 {supply rejection: the nominal run is not one of the samples} -body {
    check [runs r62 [rejection {ff_hot ds_psrr_peak1m.txt}]] supply_rejection {supply_rejection ff_hot*}
} -result {0 {{supply_rejection ff_hot: 61 points, vddi at most -25.00 dB, output at most -45.00 dB nominal, -90.00 dB in 8 samples}} {}}

test plots-6.3 {a missing sample fails} -body {
    check [runs r63 [rejection {ss_cold_sample_8 {}}]] supply_rejection *
} -match glob -result {1 {} {plots.py: supply_rejection: *ss_cold_sample_8/psrr_curves.txt: missing file}}

test plots-6.4 {a sample on another frequency grid fails} -body {
    check [runs r64 [rejection {tt_sample_3 ds_psrr_grid.txt}]] supply_rejection *
} -match glob -result {1 {} {plots.py: supply_rejection: *tt_sample_3/psrr_curves.txt: frequencies differ from tt's nominal run}}

test plots-6.5 {a response without the 1 MHz range at one corner fails} -body {
    check [runs r65 [corners ss_cold/vlo]] response *
} -match glob -result {1 {} {plots.py: response: *ss_cold/ac_vlo.txt: missing file}}

test plots-5.8 {a run without its run.txt fails} -setup {
    set folder [runs r58 [corners]]
    file delete [file join $folder runs ac_corners run.txt]
} -body {
    check $folder response *
} -match glob -result {1 {} {plots.py: response: *ac_corners/run.txt: missing file}}

finish
