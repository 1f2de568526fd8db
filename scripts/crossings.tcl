# Crossings outside CI: the shortest benches at the corners where process,
# supply, temperature and passives cross, with mismatch at the worst of them.
#   tclsh scripts/crossings.tcl run [-j N]     runs them into build/crossings/
#   tclsh scripts/crossings.tcl report         writes doc/crossings.md from those logs
# The scratch configuration build/crossings/crossings.toml is signoff/baregm.toml
# with the crossing corners added; it never lives in signoff/, so CI never runs it.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build crossings]

namespace eval crossings {
    # name process vdd temp res cap
    variable corners {
        ss_m40_198     ss 1.98 -40 nominal nominal
        ff_85_162      ff 1.62 85  nominal nominal
        ss_85          ss 1.80 85  nominal nominal
        ff_m40         ff 1.80 -40 nominal nominal
        ss_cold_phigh  ss 1.62 -40 high high
        ff_hot_plow    ff 1.98 85  low low
    }
    # ac, cm, latch and nodeg cover the 1 MHz range in their own runs; range
    # drives both pairs of the range driver through every pin combination;
    # psrr reads the regulator's rejection, of the rail and of the output
    variable benches {ac cm hd3 startup loop latch nodeg burst range psrr}
    # mismatch at the worst crossing, where R9 and R10 found their worst
    # figures: slow and cold transistors with high passives
    variable worst ss_cold_phigh
    variable sampled {ac 8 cm 30 psrr 8}
    # the loop's operating point (supply current, rail, headroom) at the
    # three corners as well
    variable main {tune_op {tt ss_cold ff_hot}}
}

proc crossings::config {} {
    variable corners
    global root out
    file mkdir $out
    set channel [open [file join $root signoff baregm.toml]]
    set text [read $channel]
    close $channel
    append text "\n# crossings, added by scripts/crossings.tcl\n"
    foreach {name process vdd temp res cap} $corners {
        append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
        if {$res ne "nominal"} {
            append text "res = \"$res\"\ncap = \"$cap\"\n"
        }
    }
    set path [file join $out crossings.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# one signoff sim run into build/crossings: its log NAME.log, its folder
# run_NAME; args are further options (--samples N)
proc crossings::sim {config jobs bench name corners label args} {
    global out
    set log [file join $out $name.log]
    puts "crossings: $label"
    if {[catch {exec signoff sim $config $bench --corner [join $corners ,] {*}$args -j $jobs \
            --out [file join $out run_$name] > $log 2>@1}]} {
        puts "crossings: $name ended with an error; see $log"
    }
}

proc crossings::run {jobs} {
    variable corners
    variable benches
    variable worst
    variable sampled
    variable main
    global out
    set config [config]
    # the commit whose design ran, for the report
    set channel [open [file join $out commit.txt] w]
    puts $channel [exec git -C [file dirname $out] rev-parse --short HEAD]
    close $channel
    set names [lmap {n p v t r c} $corners {set n}]
    foreach bench $benches {
        sim $config $jobs $bench $bench $names "$bench at [join $names ,]"
    }
    foreach {bench list} $main {
        set all [concat $list $names]
        sim $config $jobs $bench ${bench}_corners $all "$bench at [join $all ,]"
    }
    foreach {bench samples} $sampled {
        sim $config $jobs $bench ${bench}_mismatch [list $worst] "$bench, $samples samples at $worst" \
            --samples $samples
    }
}

# one signoff sim log: its figure lines ("BENCH CORNER: a=1, b=2" and
# "BENCH CORNER mismatch: a=lo..hi(sigma s)") and its row lines
proc crossings::parse {text} {
    set figures {}
    set rows {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\S+) (\S+)( mismatch)?: (.*)$} $line -> bench corner mismatch rest]} {
            if {[string match "row *" $line]} {
                continue
            }
            set values {}
            foreach item [split $rest ","] {
                if {![regexp {^\s*(\w+)=(\S.*?)\s*$} $item -> name value]} {
                    error "unparsed figure '$item' in: $line"
                }
                dict set values $name $value
            }
            lappend figures [list $bench $corner[expr {$mismatch ne "" ? " (mismatch)" : ""}] $values]
        } elseif {[regexp {^row (\S+), (met|missed)} $line -> row verdict]} {
            lappend rows [string trim $line]
        }
    }
    if {$figures eq ""} {
        error "no figures"
    }
    list $figures $rows
}

proc crossings::table {figures} {
    set names {}
    foreach entry $figures {
        foreach name [dict keys [lindex $entry 2]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set lines [list "| corner | [join $names { | }] |" "|[string repeat ---| [expr {[llength $names] + 1}]]"]
    foreach entry $figures {
        lassign $entry bench corner values
        set cells [lmap name $names {
            expr {[dict exists $values $name] ? [dict get $values $name] : "-"}
        }]
        lappend lines "| $corner | [join $cells { | }] |"
    }
    join $lines "\n"
}

proc crossings::report {} {
    variable corners
    variable benches
    variable sampled
    variable worst
    variable main
    global root out
    set text "# Crossings\n\n"
    set commit_file [file join $out commit.txt]
    if {![file readable $commit_file]} {
        error "build/crossings/commit.txt: missing file; run make crossings first"
    }
    set channel [open $commit_file]
    set commit [string trim [read $channel]]
    close $channel
    append text "Generated by scripts/crossings.tcl (make crossings, then make crossings-report) from\n"
    append text "the runs of commit $commit: "
    append text "the logs in build/crossings; each bench ran through `signoff sim` on a scratch copy of\n"
    append text "signoff/baregm.toml with these corners added, with the drawn core extracted and the\n"
    append text "rest of the filter on its schematic. A missed row is listed as run. The edge rows\n"
    append text "(edge_hi, edge_lo, edge_vlo and their mismatch rows) bind at tt only, as the specification holds\n"
    append text "the absolute edge there; at a crossing the edge follows 1/(R C) of its passives, and\n"
    append text "the rows that bind there are ripple, stopband, range ratios and the rest. ripple_lo_tight\n"
    append text "and ripple_vlo_tight are stretch rows.\n\n"
    append text "| crossing | process | supply | temperature | resistors | capacitors |\n|---|---|---|---|---|---|\n"
    foreach {name process vdd temp res cap} $corners {
        append text "| $name | $process | $vdd V | $temp C | $res | $cap |\n"
    }
    set logs {}
    foreach bench $benches {
        lappend logs $bench [file join $out $bench.log]
    }
    foreach {bench list} $main {
        lappend logs "$bench: supply current and rail headroom (dropout_v), at the corners and crossings" \
            [file join $out ${bench}_corners.log]
    }
    foreach {bench samples} $sampled {
        lappend logs "$bench, $samples samples at $worst" [file join $out ${bench}_mismatch.log]
    }
    foreach {title path} $logs {
        append text "\n## $title\n\n"
        if {![file readable $path]} {
            append text "Not run: no log at build/crossings/[file tail $path].\n"
            continue
        }
        set channel [open $path]
        set log [read $channel]
        close $channel
        if {[catch {parse $log} result]} {
            append text "The run gave no figures ($result); its last lines:\n\n```\n"
            append text [join [lrange [split [string trim $log] "\n"] end-5 end] "\n"]
            append text "\n```\n"
            continue
        }
        lassign $result figures rows
        append text "[table $figures]\n"
        if {$rows ne ""} {
            append text "\n```\n[join $rows "\n"]\n```\n"
        }
    }
    # the 30-sample spread of the edge (make spread > build/crossings/spread.log)
    append text "\n## Edge spread, 30 samples at tt and ss_cold (make spread)\n\n"
    set path [file join $out spread.log]
    if {[file readable $path]} {
        set channel [open $path]
        set log [string trim [read $channel]]
        close $channel
        append text "```\n$log\n```\n"
    } else {
        append text "Not run: no log at build/crossings/spread.log.\n"
    }
    set channel [open [file join $root doc crossings.md] w]
    puts -nonewline $channel $text
    close $channel
}

if {[info script] eq $::argv0} {
    set command [lindex $argv 0]
    set jobs 2
    if {[lindex $argv 1] eq "-j"} {
        set jobs [lindex $argv 2]
    }
    switch -- $command {
        run {crossings::run $jobs}
        report {crossings::report}
        default {
            puts stderr "usage: crossings.tcl run \[-j N\] | report"
            exit 1
        }
    }
}
