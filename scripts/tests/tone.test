source [file join [file dirname [info script]] common.tcl]

proc tone_figures {r} {
    lmap name {rejection_hi_db rejection_lo_db rejection_db} {format %.2f [figure $r $name]}
}

# two tones of 100 mV; the output passes 1 MHz at 0.5 and the upper tone
# 46 or 50 dB lower
test tone-1.1 {high range worse} -body {
    tone_figures [post tone_post.tcl {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt} -settle 0.5e-6]
} -result {46.00 50.00 46.00}

test tone-1.2 {low range worse} -body {
    tone_figures [post tone_post.tcl {tone_hi.txt tone_8m_50.txt tone_lo.txt tone_4m_46.txt} -settle 0.5e-6]
} -result {50.00 46.00 46.00}

test tone-1.3 {upper tones given explicitly} -body {
    tone_figures [post tone_post.tcl {tone_hi.txt tone_4m_46.txt tone_lo.txt tone_8m_50.txt} \
        -settle 0.5e-6 -f2_hi 4e6 -f2_lo 8e6]
} -result {46.00 50.00 46.00}

test tone-1.4 {upper tones read from the files that the deck writes} -body {
    tone_figures [post tone_post.tcl {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt
        tone_f2_hi.txt tone_f2_8m.txt tone_f2_lo.txt tone_f2_4m.txt} -settle 0.5e-6 -f2_hi 0 -f2_lo 0]
} -result {46.00 50.00 46.00}

test tone-1.5 {files swapped between the ranges: no tone where the file says} -body {
    failure [post tone_post.tcl {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt
        tone_f2_hi.txt tone_f2_4m.txt tone_f2_lo.txt tone_f2_8m.txt} -settle 0.5e-6 -f2_hi 0 -f2_lo 0]
} -match glob -result {1 {} {*tone_hi.txt: no tone at 4e+06 Hz}}

# missing or garbled input
test tone-2.7 {missing tone frequency file fails} -body {
    failure [post tone_post.tcl {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt
        tone_f2_hi.txt tone_f2_8m.txt} -settle 0.5e-6 -f2_hi 0 -f2_lo 0]
} -match glob -result {1 {} {*tone_f2_lo.txt: missing file}}

test tone-2.8 {garbled tone frequency file fails} -body {
    failure [post tone_post.tcl {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt
        tone_f2_hi.txt tone_f2_bad.txt tone_f2_lo.txt tone_f2_4m.txt} -settle 0.5e-6 -f2_hi 0 -f2_lo 0]
} -match glob -result {1 {} {*tone_f2_hi.txt: not a positive number: '8MHz'}}

test tone-2.1 {upper tone absent at the given frequency fails} -body {
    failure [post tone_post.tcl {tone_hi.txt tone_4m_46.txt tone_lo.txt tone_4m_50.txt} -settle 0.5e-6]
} -match glob -result {1 {} {*tone_hi.txt: no tone at 8e6 Hz}}

test tone-2.2 {missing vin column fails} -body {
    failure [post tone_post.tcl {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_novin.txt} -settle 0.5e-6]
} -match glob -result {1 {} {*tone_lo.txt: no column vin*}}

test tone-2.3 {missing file fails} -body {
    failure [post tone_post.tcl {tone_hi.txt tone_8m_46.txt} -settle 0.5e-6]
} -result {1 {} {tone_post.tcl: tone_lo.txt: missing file}}

test tone-2.4 {window past the record fails} -body {
    failure [post tone_post.tcl {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt} -settle 1e-6]
} -match glob -result {1 {} {*tone_hi.txt: record ends at * before settle time*}}

test tone-2.5 {tones without a common period fails} -body {
    failure [post tone_post.tcl {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt} -settle 0.5e-6 -f2_hi 3.14159e6]
} -match glob -result {1 {} {*tone_hi.txt: no common period*}}

test tone-2.6 {unknown option fails} -body {
    failure [post tone_post.tcl {tone_hi.txt tone_8m_46.txt tone_lo.txt tone_4m_50.txt} -settle 0.5e-6 -f2 8e6]
} -match glob -result {1 {} {*unknown option -f2*}}

finish
