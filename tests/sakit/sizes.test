source [file join [file dirname [info script]] common.tcl]

proc sizes_error {path} {
    lassign [run_sakit layout --sizes $path --out [makeDirectory out_bad]] code output
    return [list $code [llength [split $output \n]] $output]
}

test sizes-1 {the first cut reads cleanly} -body {
    lappend auto_path [file join $root sakit]
    package require sakit
    set sizes [sakit::sizes::read [file join $cases int1_first_cut.tcl]]
    list [dict get $sizes int1_pair fingers] [dict get $sizes int1_caparray cs]
} -result {48 15}

test sizes-2 {a missing sizes file} -body {
    lassign [sizes_error [file join $cases no_such_sizes.tcl]] code lines output
    list $code $lines [string match "*sizes = *no_such_sizes.tcl: cannot be read*" $output]
} -result {1 1 1}

test sizes-3 {a garbled sizes file} -body {
    lassign [sizes_error [makeFile "int1_pair \{finger_w 4" garbled.tcl]] code lines output
    list $code $lines [string match "*not a dict of cells*" $output]
} -result {1 1 1}

test sizes-4 {an unknown key} -body {
    lassign [sizes_error [sizes_with int1_pair finger_space 0.3]] code lines output
    list $code $lines [string match "*int1_pair.finger_space = 0.3: unknown key*" $output]
} -result {1 1 1}

test sizes-5 {a missing key} -body {
    lassign [sizes_error [sizes_with int1_pair l <missing>]] code lines output
    list $code $lines [string match "*int1_pair.l = (missing)*" $output]
} -result {1 1 1}

test sizes-6 {a value that is not a number} -body {
    lassign [sizes_error [sizes_with int1_caparray unit_w wide]] code lines output
    list $code $lines [string match "*int1_caparray.unit_w = wide: not a number*" $output]
} -result {1 1 1}

test sizes-7 {a length just under the kit's least} -body {
    lassign [sizes_error [sizes_with int1_pair l 0.125]] code lines output
    list $code $lines [string match "*int1_pair.l = 0.125: out of range*" $output]
} -result {1 1 1}

test sizes-8 {a finger width just over the greatest} -body {
    lassign [sizes_error [sizes_with int1_pair finger_w 20.01]] code lines output
    list $code $lines [string match "*int1_pair.finger_w = 20.01: out of range*" $output]
} -result {1 1 1}

test sizes-9 {fingers that do not split into four even units} -body {
    lassign [sizes_error [sizes_with int1_pair fingers 44]] code lines output
    list $code $lines [string match "*int1_pair.fingers = 44: must be a multiple of 8*" $output]
} -result {1 1 1}

test sizes-10 {a fractional finger count} -body {
    lassign [sizes_error [sizes_with int1_pair fingers 48.5]] code lines output
    list $code $lines [string match "*int1_pair.fingers = 48.5: not a number of kind int*" $output]
} -result {1 1 1}

test sizes-11 {a finger width off the 10 nm grid} -body {
    lassign [sizes_error [sizes_with int1_pair finger_w 4.005]] code lines output
    list $code $lines [string match "*int1_pair.finger_w = 4.005: must be on the 10 nm grid*" $output]
} -result {1 1 1}

test sizes-12 {an unknown cell} -body {
    set path [makeFile "int1_nocell {l 0.13}" nocell.tcl]
    lassign [sizes_error $path] code lines output
    list $code $lines [string match "*cell = int1_nocell: unknown*" $output]
} -result {1 1 1}

test sizes-13 {the sizes file is never evaluated} -body {
    set marker [file join [temporaryDirectory] evaluated]
    set path [makeFile "int1_pair \[close \[open $marker w\]\]" evaluated.tcl]
    sizes_error $path
    file exists $marker
} -result 0

test sizes-14 {an empty sizes file} -body {
    lassign [sizes_error [file join $cases sizes_empty.tcl]] code lines output
    list $code $lines [string match "sakit: sizes = *sizes_empty.tcl: names no cell (cells: int1_pair, int1_caparray, int1_ota)" $output]
} -result {1 1 1}

test sizes-15 {a sizes file of comments only} -body {
    lassign [sizes_error [file join $cases sizes_comments_only.tcl]] code lines output
    list $code $lines [string match "sakit: sizes = *sizes_comments_only.tcl: names no cell*" $output]
} -result {1 1 1}

test sizes-16 {/dev/null as the sizes file} -body {
    set out [makeDirectory out_null]
    lassign [run_sakit layout --sizes /dev/null --out $out] code output
    list $code [llength [split $output \n]] $output [glob -nocomplain -directory $out *]
} -result {1 1 {sakit: sizes = /dev/null: names no cell (cells: int1_pair, int1_caparray, int1_ota)} {}}

test sizes-17 {a sizes file without the cell that was asked for} -body {
    set out [makeDirectory out_other]
    lassign [run_sakit layout --sizes [file join $cases sizes_caparray_only.tcl] --out $out int1_pair] code output
    list $code $output [glob -nocomplain -directory $out *]
} -result {1 {sakit: cell = int1_pair: not in the sizes file} {}}

test sizes-18 {a cell given twice} -body {
    lassign [sizes_error [file join $cases sizes_pair_twice.tcl]] code lines output
    list $code $lines [string match "sakit: sizes = *sizes_pair_twice.tcl: int1_pair is given twice" $output]
} -result {1 1 1}

test sizes-19 {a size given twice in one cell} -body {
    lassign [sizes_error [file join $cases sizes_key_twice.tcl]] code lines output
    list $code $lines $output
} -result {1 1 {sakit: int1_pair.fingers = 64: given twice}}

test sizes-20 {the netlist command refuses an empty sizes file too} -body {
    set out [makeDirectory out_null_netlist]
    lassign [run_sakit netlist --sizes [file join $cases sizes_empty.tcl] --out $out] code output
    list $code [string match "sakit: sizes = *: names no cell*" $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test untouched-1 {bad sizes leave earlier results in place} -body {
    set out [makeDirectory out_kept]
    file mkdir [file join $out gds]
    set earlier [file join $out gds int1_pair.gds]
    set channel [open $earlier w]
    puts -nonewline $channel "earlier result"
    close $channel
    lassign [run_sakit layout --sizes [sizes_with int1_pair fingers 44] --out $out int1_pair] code output
    set channel [open $earlier]
    set text [read $channel]
    close $channel
    list $code $text
} -result {1 {earlier result}}

cleanupTests
