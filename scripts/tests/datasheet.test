source [file join [file dirname [info script]] common.tcl]
source [file join $scripts_dir datasheet.tcl]

proc ds_table {values} {
    datasheet::table [list [list ds_config.toml $values "run A"]] $::cases_dir \
        [datasheet::read_pending [case ds_pending]]
}

# the cells of one row of the table: worst, limit, worst at, values, source, run
proc ds_row {table name} {
    foreach line [split $table \n] {
        if {[string match "*(`$name`)*" $line]} {
            return [lrange [lmap cell [split [string trim $line |] |] {string trim $cell}] 1 end]
        }
    }
    error "no row $name"
}

proc ds_run {args} {
    set code [catch {exec [info nameofexecutable] [file join $::scripts_dir datasheet.tcl] \
        -root $::cases_dir {*}$args 2>@1} out]
    list $code [lindex [split $out \n] 0]
}

# worst of unequal values, in both orders
test datasheet-1.1 {max only: the largest} -body {
    list [datasheet::worst {max 1.0} {{0.6 a} {0.9 b} {0.3 c}}] \
        [datasheet::worst {max 1.0} {{0.3 c} {0.9 b} {0.6 a}}]
} -result {{0.9 b} {0.9 b}}

test datasheet-1.2 {min only: the smallest} -body {
    list [datasheet::worst {min 40} {{45 a} {42.5 b} {44 c}}] \
        [datasheet::worst {min 40} {{44 c} {42.5 b} {45 a}}]
} -result {{42.5 b} {42.5 b}}

test datasheet-1.3 {two limits: nearest the upper} -body {
    list [datasheet::worst {min 3.80 max 4.20} {{3.85 a} {4.18 b} {3.97 c}}] \
        [datasheet::worst {min 3.80 max 4.20} {{3.97 c} {4.18 b} {3.85 a}}]
} -result {{4.18 b} {4.18 b}}

test datasheet-1.4 {two limits: nearest the lower} -body {
    list [datasheet::worst {min 3.80 max 4.20} {{3.82 a} {4.15 b}}] \
        [datasheet::worst {min 3.80 max 4.20} {{4.15 b} {3.82 a}}]
} -result {{3.82 a} {3.82 a}}

test datasheet-1.5 {outside a limit is worse than inside} -body {
    list [datasheet::worst {max 1.0} {{1.2 a} {0.99 b}}] \
        [datasheet::worst {max 1.0} {{0.99 b} {1.2 a}}]
} -result {{1.2 a} {1.2 a}}

test datasheet-1.6 {negative figures against a max} -body {
    list [datasheet::worst {max -40} {{-57 a} {-48.9 b} {-60 c}}] \
        [datasheet::worst {max -40} {{-60 c} {-48.9 b} {-57 a}}]
} -result {{-48.9 b} {-48.9 b}}

# limits and places as printed
test datasheet-2.1 {limit text keeps the configuration's digits} -body {
    list [datasheet::limit {min 3.80 max 4.20 unit MHz}] [datasheet::limit {max 1.0 unit dB}] \
        [datasheet::limit {min 40 unit dB}] [datasheet::limit {max 3 unit %}] \
        [datasheet::limit {max 150 unit uV stretch true}]
} -result {{3.80 to 4.20 MHz} {at most 1.0 dB} {at least 40 dB} {at most 3%} {at most 150 uV, stretch}}

test datasheet-2.2 {place of a value} -body {
    list [datasheet::place tt] [datasheet::place "tt sample 5"] \
        [datasheet::place "ff_hot temp=-40.0 vdd=1.62"] [datasheet::place "ss_cold vdd=1.98 temp=85.0 sample 2"]
} -result {tt {tt, sample 5} {ff_hot, -40 C, 1.62 V} {ss_cold, 1.98 V, 85 C, sample 2}}

test datasheet-2.3 {values outside a row's corners and conditions} -body {
    list [datasheet::belongs tt {} {}] [datasheet::belongs "tt sample 3" tt {}] [datasheet::belongs ss_cold tt {}] \
        [datasheet::belongs "tt temp=85.0 vdd=1.62" {} {}] [datasheet::belongs "ff_hot temp=85.0 vdd=1.62" {} {vdd temp}] \
        [datasheet::belongs "ff_hot temp=85.0 vdd=1.62" {} vdd]
} -result {1 1 0 0 1 0}

# configuration
test datasheet-3.1 {rows of the limits first, then the project's} -body {
    set config [datasheet::read_config [case ds_config.toml] $cases_dir]
    list [dict get $config rows] [dict get $config drawn] [dict get $config specs noise about]
} -result {{edge ripple stop model_edge logic_bench noise unit_gain} core {Noise, # not a comment}}

test datasheet-3.2 {deck that holds the drawn cell through two subcircuits} -body {
    list [datasheet::carries [case ds_deck.sp] core $cases_dir] [datasheet::carries [case ds_unit.sp] core $cases_dir]
} -result {1 0}

# the whole table, known answers
test datasheet-4.1 {worst of each row, its place, count, source and run} -body {
    set table [ds_table ds_values.csv]
    lmap name {edge ripple stop model_edge logic_bench noise unit_gain} {ds_row $table $name}
} -result {{{4.18 MHz} {3.80 to 4.20 MHz} {tt, sample 2} 4 {extracted core, rest schematic} {run A}} {{0.9 dB} {at most 1.0 dB} ss_cold 3 {extracted core, rest schematic} {run A}} {{42.5 dB} {at least 40 dB} ss_cold 3 {extracted core, rest schematic} {run A}} {{open: the model is not built yet} {at most 3%} {} 0 model {}} {{not in these runs} {at most 0} {} 0 logic {}} {{159 uV} {at most 150 uV, stretch} ff_hot 2 {extracted core, rest schematic} {run A}} {1.5% {at most 2%} {tt, -40 C, 1.62 V} 2 schematic {run A}}}

test datasheet-4.2 {the same values in the reverse order give the same table} -body {
    expr {[ds_table ds_values.csv] eq [ds_table ds_values_swap.csv]}
} -result 1

test datasheet-4.3 {a later run with a worse value takes the row} -setup {
    set scratch [file join $scratch_dir worse]
    file mkdir $scratch
    foreach name {ds_config.toml ds_limits.toml ds_deck.sp ds_top.spice ds_unit.sp ds_values.csv} {
        file copy -force [case $name] $scratch
    }
    set channel [open [file join $scratch later.csv] w]
    puts $channel "row,where,value,unit,netlist\nripple,ff_hot,0.95,dB,schematic\nripple,tt,0.2,dB,schematic"
    close $channel
} -body {
    set table [datasheet::table [list [list ds_config.toml ds_values.csv "run A"] \
        [list ds_config.toml later.csv "run B"]] $scratch {}]
    ds_row $table ripple
} -result {{0.95 dB} {at most 1.0 dB} ff_hot 5 {extracted core, rest schematic} {run B}}

test datasheet-4.4 {a configuration with no run lists its rows} -body {
    set table [datasheet::table [list [list ds_config.toml "" ""]] $cases_dir {}]
    list [ds_row $table ripple] [ds_row $table unit_gain]
} -result {{{not in these runs} {at most 1.0 dB} {} 0 {extracted core, rest schematic} {}} {{not in these runs} {at most 2%} {} 0 schematic {}}}

test datasheet-4.5 {configurations alone, with no run, fail} -body {
    ds_run -config ds_config.toml
} -result {1 {datasheet.tcl: no -run CONFIG VALUES LABEL given}}

# the document
test datasheet-5.1 {only the marked section is rewritten} -setup {
    set doc [file join $scratch_dir doc.md]
    file mkdir $scratch_dir
    file copy -force [case ds_doc.md] $doc
} -body {
    datasheet::rewrite $doc "new table"
    set channel [open $doc r]
    set text [read $channel]
    close $channel
    datasheet::rewrite $doc "new table"
    set channel [open $doc r]
    set again [read $channel]
    close $channel
    list $text [expr {$text eq $again}]
} -result [list "# Datasheet\n\nText before.\n\n<!-- results: generated by scripts/datasheet.tcl -->\nnew table\n<!-- end of results -->\n\nText after.\n" 1]

test datasheet-5.2 {a document without the markers fails} -body {
    ds_run -doc [case ds_doc_nomarker.md] -run ds_config.toml ds_values.csv A
} -match glob -result {1 {datasheet.tcl: *ds_doc_nomarker.md: needs one line*}}

# missing or garbled input
test datasheet-6.1 {missing values fail} -body {
    ds_run -run ds_config.toml ds_values_none.csv A
} -match glob -result {1 {datasheet.tcl: *ds_values_none.csv: missing file}}

test datasheet-6.2 {non-numeric value fails} -body {
    ds_run -run ds_config.toml ds_values_nan.csv A
} -match glob -result {1 {datasheet.tcl: *ds_values_nan.csv: line 3: non-numeric value 'nan'}}

test datasheet-6.3 {short line fails} -body {
    ds_run -run ds_config.toml ds_values_short.csv A
} -match glob -result {1 {datasheet.tcl: *ds_values_short.csv: line 3 has 4 fields, the header 5}}

test datasheet-6.4 {columns in another order fail} -body {
    ds_run -run ds_config.toml ds_values_header.csv A
} -match glob -result {1 {datasheet.tcl: *ds_values_header.csv: header is not row,where,value,unit,netlist}}

test datasheet-6.5 {a row the configuration lacks fails} -body {
    ds_run -run ds_config.toml ds_values_unknown.csv A
} -match glob -result {1 {datasheet.tcl: ds_values_unknown.csv: row gain is not a row of ds_config.toml}}

test datasheet-6.6 {header alone fails} -body {
    ds_run -run ds_config.toml ds_values_empty.csv A
} -match glob -result {1 {datasheet.tcl: *ds_values_empty.csv: no values}}

test datasheet-6.7 {garbled configuration fails} -body {
    ds_run -run ds_config_garbled.toml ds_values.csv A
} -match glob -result {1 {datasheet.tcl: *ds_config_garbled.toml: line 4: cannot read 'name "unit_gain"'}}

test datasheet-6.8 {missing configuration fails} -body {
    ds_run -run ds_none.toml ds_values.csv A
} -match glob -result {1 {datasheet.tcl: *ds_none.toml: missing file}}

test datasheet-6.9 {no run given fails} -body {
    ds_run -doc [case ds_doc.md]
} -result {1 {datasheet.tcl: no -run CONFIG VALUES LABEL given}}

finish
