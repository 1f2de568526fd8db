source [file join [file dirname [info script]] common.tcl]

# the 1 MHz range: the 8 MHz records at four times their time, tones at
# 250 kHz and 2 MHz, and 46 dB of rejection unless given
set vlo46 [scaled tone_8m_46.txt 4]
set vlo50 [scaled tone_8m_50.txt 4]
set vlo_f2 [text_case tone_f2_2m.txt 2000000]

proc tone_figures {r} {
    lmap name {rejection_hi_db rejection_lo_db rejection_vlo_db rejection_db} {format %.2f [figure $r $name]}
}

# runs tone_post.tcl with the 1 MHz range's record and settling added
proc tone {files args} {
    set vlo $::vlo50
    if {[llength $args] && [lindex $args 0] eq "-vlo"} {
        set vlo [lindex $args 1]
        set args [lrange $args 2 end]
    }
    if {$vlo ne ""} {
        lappend files tone_vlo.txt $vlo
    }
    post tone_post.tcl $files {*}$args -settle_vlo 2e-6
}

# two tones of 100 mV; the output passes 1 MHz at 0.5 and the upper tone
# 46 or 50 dB lower
test tone-1.1 {high range worse} -body {
    tone_figures [tone {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt} -settle 0.5e-6]
} -result {46.00 50.00 50.00 46.00}

test tone-1.2 {low range worse} -body {
    tone_figures [tone {tone_hi.txt tone_8m_50.txt tone_lo.txt tone_4m_46.txt} -settle 0.5e-6]
} -result {50.00 46.00 50.00 46.00}

test tone-1.3 {upper tones given explicitly} -body {
    tone_figures [tone {tone_hi.txt tone_4m_46.txt tone_lo.txt tone_8m_50.txt} \
        -settle 0.5e-6 -f2_hi 4e6 -f2_lo 8e6]
} -result {46.00 50.00 50.00 46.00}

test tone-1.4 {upper tones read from the files that the deck writes} -body {
    tone_figures [tone {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt
        tone_f2_hi.txt tone_f2_8m.txt tone_f2_lo.txt tone_f2_4m.txt} -settle 0.5e-6 -f2_hi 0 -f2_lo 0]
} -result {46.00 50.00 50.00 46.00}

test tone-1.5 {files swapped between the ranges: no tone where the file says} -body {
    failure [tone {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt
        tone_f2_hi.txt tone_f2_4m.txt tone_f2_lo.txt tone_f2_8m.txt} -settle 0.5e-6 -f2_hi 0 -f2_lo 0]
} -match glob -result {1 {} {*tone_hi.txt: no tone at 4e+06 Hz}}

test tone-1.6 {1 MHz range worse, its tones read from its file} -body {
    tone_figures [tone [subst {tone_hi.txt tone_8m_50.txt tone_lo.txt tone_4m_50.txt
        tone_f2_hi.txt tone_f2_8m.txt tone_f2_lo.txt tone_f2_4m.txt tone_f2_vlo.txt $vlo_f2}] \
        -vlo $vlo46 -settle 0.5e-6 -f2_hi 0 -f2_lo 0 -f2_vlo 0]
} -result {50.00 50.00 46.00 46.00}

test tone-1.7 {1 MHz range read at the other ranges' tones has none} -body {
    failure [tone {tone_hi.txt tone_8m_50.txt tone_lo.txt tone_4m_50.txt} -vlo $vlo46 -settle 0.5e-6 -f1_vlo 1e6]
} -match glob -result {1 {} {*tone_vlo.txt: no tone at 1e6 Hz}}

test tone-1.8 {1 MHz range settling too long for its record fails} -body {
    failure [post tone_post.tcl [list tone_hi.txt tone_8m_50.txt tone_lo.txt tone_4m_50.txt tone_vlo.txt $vlo46] \
        -settle 0.5e-6 -settle_vlo 3e-6]
} -match glob -result {1 {} {*tone_vlo.txt: record ends at * before settle time*}}

test tone-2.9 {missing 1 MHz record fails} -body {
    failure [tone {tone_hi.txt tone_8m_50.txt tone_lo.txt tone_4m_50.txt} -vlo {} -settle 0.5e-6]
} -result {1 {} {tone_post.tcl: tone_vlo.txt: missing file}}

# missing or garbled input
test tone-2.7 {missing tone frequency file fails} -body {
    failure [tone {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt
        tone_f2_hi.txt tone_f2_8m.txt} -settle 0.5e-6 -f2_hi 0 -f2_lo 0]
} -match glob -result {1 {} {*tone_f2_lo.txt: missing file}}

test tone-2.8 {garbled tone frequency file fails} -body {
    failure [tone {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt
        tone_f2_hi.txt tone_f2_bad.txt tone_f2_lo.txt tone_f2_4m.txt} -settle 0.5e-6 -f2_hi 0 -f2_lo 0]
} -match glob -result {1 {} {*tone_f2_hi.txt: not a positive number: '8MHz'}}

test tone-2.1 {upper tone absent at the given frequency fails} -body {
    failure [tone {tone_hi.txt tone_4m_46.txt tone_lo.txt tone_4m_50.txt} -settle 0.5e-6]
} -match glob -result {1 {} {*tone_hi.txt: no tone at 8e6 Hz}}

test tone-2.2 {missing vin column fails} -body {
    failure [tone {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_novin.txt} -settle 0.5e-6]
} -match glob -result {1 {} {*tone_lo.txt: no column vin*}}

test tone-2.3 {missing file fails} -body {
    failure [tone {tone_hi.txt tone_8m_46.txt} -settle 0.5e-6]
} -result {1 {} {tone_post.tcl: tone_lo.txt: missing file}}

test tone-2.4 {window past the record fails} -body {
    failure [tone {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt} -settle 1e-6]
} -match glob -result {1 {} {*tone_hi.txt: record ends at * before settle time*}}

test tone-2.5 {tones without a common period fails} -body {
    failure [tone {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt} -settle 0.5e-6 -f2_hi 3.14159e6]
} -match glob -result {1 {} {*tone_hi.txt: no common period*}}

test tone-2.6 {unknown option fails} -body {
    failure [tone {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt} -settle 0.5e-6 -f2 8e6]
} -match glob -result {1 {} {*unknown option -f2*}}

finish
