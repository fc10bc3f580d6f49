# Command-line inputs that used to slip through: outputs that can't be
# written, numbers not in decimal, outputs that name inputs, long values,
# kits Sakit does not draw with, scratch left behind and long runs
source [file join [file dirname [info script]] common.tcl]

set first_cut [file join $cases int1_first_cut.tcl]

# An empty folder, whatever an earlier run left in it
proc fresh {name} {
    file delete -force [makeDirectory $name]
    makeDirectory $name
}

proc plain_file {name} {
    makeFile "not a folder" $name
}

# Exit code, line count, whether the output matches PATTERN, and the output
proc refused {pattern args} {
    lassign [run_sakit {*}$args] code output
    list $code [llength [split $output \n]] [string match $pattern $output] $output
}

proc leftovers {folder} {
    lsort [glob -nocomplain -directory $folder -tails * */* */*/*]
}

# Output folders

test out-1 {system refuses an --out that is a file, before the sweep} -body {
    set path [plain_file out_file]
    lrange [refused "sakit: out = $path: $path is a file, not a folder" system --points 2048 --out $path] 0 2
} -result {1 1 1}

test out-2 {system refuses an --out below a file} -body {
    set path [file join [plain_file out_parent] sub]
    lrange [refused "sakit: out = $path: * is a file, not a folder" system --points 2048 --out $path] 0 2
} -result {1 1 1}

test out-3 {system refuses an --out that cannot be made} -body {
    lrange [refused "sakit: out = /proc/sakit-out: /proc/sakit-out cannot be made (*)" system --points 2048 --out /proc/sakit-out] 0 2
} -result {1 1 1}

test out-4 {layout refuses an --out that is a file, before Magic starts} -body {
    set path [plain_file out_layout]
    lrange [refused "sakit: out = $path: $path is a file, not a folder" layout --sizes $first_cut --out $path int1_pair] 0 2
} -result {1 1 1}

test out-5 {netlist refuses an --out that is a file, before xschem starts} -body {
    set path [plain_file out_netlist]
    lrange [refused "sakit: out = $path: $path is a file, not a folder" netlist --sizes $first_cut --out $path int1_pair] 0 2
} -result {1 1 1}

test out-6 {an empty --out is refused by every command that writes} -body {
    set results {}
    foreach command [list \
            {system --points 2048} \
            [list loads --system [file join $cases system_small.tcl]] \
            [list layout --sizes $first_cut int1_pair] \
            [list netlist --sizes $first_cut int1_pair] \
            [list plan --sizes $first_cut] \
            {mismatch}] {
        lappend results [lrange [refused "sakit: out = (empty): name a build folder" {*}$command --out ""] 0 2]
    }
    lsort -unique $results
} -result {{1 1 1}}

test out-7 {a refused --out takes back the folders it made} -body {
    set parent [fresh out_clean]
    file mkdir [file join $parent new]
    makeFile "" plan [file join $parent new]
    lassign [refused "sakit: out = *new: *new/plan is a file, not a folder" plan --sizes $first_cut --out [file join $parent new]] code lines matched
    list $code $lines $matched [leftovers $parent]
} -result {1 1 1 {new new/plan}}

# Numbers in decimal

test decimal-1 {an OSR with a leading zero is refused, not read as octal} -body {
    lrange [refused "sakit: spec = *: osr = 040 is not written in decimal (line *)" loop --spec [spec_with osr 040]] 0 2
} -result {1 1 1}

test decimal-2 {a bit count with a leading zero is refused} -body {
    lrange [refused "sakit: spec = *: bits = 010 is not written in decimal (line *)" system --spec [spec_with bits 010] --points 2048 --out [fresh decimal_bits]] 0 2
} -result {1 1 1}

test decimal-3 {a hexadecimal --points is refused} -body {
    lrange [refused "sakit: points = 0x800: not written in decimal" system --points 0x800 --out [fresh decimal_points]] 0 2
} -result {1 1 1}

test decimal-4 {octal and hexadecimal options of loop are refused} -body {
    set results {}
    foreach {option value} {--points 04096 --seed 0x2 --osr 032 --level -01.5} {
        lappend results [lrange [refused "sakit: [string range $option 2 end] = $value: not written in decimal" loop $option $value] 0 2]
    }
    lsort -unique $results
} -result {{1 1 1}}

test decimal-5 {a size with a leading zero is refused} -body {
    lrange [refused "sakit: sizes = *: cs = 015 is not written in decimal (line *)" plan --sizes [sizes_with int1_caparray cs 015] --out [fresh decimal_sizes]] 0 2
} -result {1 1 1}

test decimal-6 {a circuit value in hexadecimal is refused} -body {
    lrange [refused "sakit: circuit = *: gm_id = 0x10 is not written in decimal (line *)" system --points 2048 --circuit [circuit_with int1 gm_id 0x10] --out [fresh decimal_circuit]] 0 2
} -result {1 1 1}

test decimal-7 {a system result with an octal count is refused by loads} -body {
    set text [readfile [file join $cases system_small.tcl]]
    set path [makeFile [regsub {count (\d+)} $text {count 0\1}] system_octal.tcl]
    lrange [refused "sakit: system = $path: count = 0* is not written in decimal (line *)" loads --system $path --out [fresh decimal_loads]] 0 2
} -result {1 1 1}

test decimal-8 {a corner temperature with a leading zero is refused} -body {
    set text [readfile [file join $root signoff int1.limits.toml]]
    set path [makeFile [regsub {temp = 27\M} $text {temp = 027}] limits_octal.toml]
    lrange [refused "sakit: limits = $path: line * temp = 027 is not written in decimal" mismatch --limits $path --out [fresh decimal_limits]] 0 2
} -result {1 1 1}

test decimal-9 {a device table with a hexadecimal field is refused} -body {
    lappend ::auto_path [file join $::root sakit]
    package require sakit
    set text [readfile [file join $cases table_small.tsv]]
    set lines [split $text \n]
    set index [lsearch -regexp $lines {^[0-9]}]
    set fields [split [lindex $lines $index] \t]
    lset fields end 0x10
    lset lines $index [join $fields \t]
    set path [makeFile [join $lines \n] table_hex.tsv]
    sakit_error {sakit::table::read $path}
} -match glob -result {table = *table_hex.tsv: line * holds '0x10', not a number}

# All or none

test allornone-1 {a loop run whose spectrum can't be written keeps the codes file} -body {
    set folder [fresh allornone]
    set keep [makeFile "earlier codes" keep.txt $folder]
    lassign [refused "sakit: spectrum = *: folder * does not exist" loop --seed 2 --points 1024 --codes $keep \
        --spectrum [file join $folder nodir s.tsv]] code lines matched
    list $code $lines $matched [readfile $keep]
} -result {1 1 1 {earlier codes
}}

test allornone-2 {a spectrum path below a file keeps the codes file} -body {
    set folder [fresh allornone_file]
    set keep [makeFile "earlier codes" keep.txt $folder]
    set blocker [makeFile "" blocker $folder]
    lassign [refused "sakit: spectrum = *: folder * does not exist" loop --points 1024 --codes $keep \
        --spectrum [file join $blocker s.tsv]] code lines matched
    list $code $lines $matched [readfile $keep]
} -result {1 1 1 {earlier codes
}}

test allornone-3 {both loop outputs are written when both can be} -body {
    set folder [fresh allornone_both]
    lassign [run_sakit loop --points 1024 --codes [file join $folder c.txt] --spectrum [file join $folder s.tsv]] code
    list $code [leftovers $folder]
} -result {0 {c.txt s.tsv}}

# Outputs that name inputs

test same-1 {codes over the specification are refused and the specification kept} -body {
    set spec [makeFile [readfile [file join $root specs reference.tcl]] same_spec.tcl]
    lassign [refused "sakit: codes = $spec: is also the input spec" loop --points 1024 --spec $spec --codes $spec] code lines matched
    list $code $lines $matched [expr {[readfile $spec] eq [readfile [file join $root specs reference.tcl]]}]
} -result {1 1 1 1}

test same-2 {codes and spectrum in one file are refused} -body {
    set path [file join [fresh same_outputs] x.txt]
    lrange [refused "sakit: spectrum = $path: is also the output codes" loop --points 1024 --codes $path --spectrum $path] 0 2
} -result {1 1 1}

test same-3 {two spellings of one path are one path} -body {
    set folder [fresh same_spelling]
    set path [file join $folder x.txt]
    set other [file join $folder . x.txt]
    lrange [refused "sakit: spectrum = $other: is also the output codes" loop --points 1024 --codes $path --spectrum $other] 0 2
} -result {1 1 1}

test same-4 {a link to the specification is the specification} -body {
    set folder [fresh same_link]
    set spec [makeFile [readfile [file join $root specs reference.tcl]] spec.tcl $folder]
    set link [file join $folder link.tcl]
    file link -symbolic $link $spec
    lrange [refused "sakit: codes = $link: is also the input spec" loop --points 1024 --spec $spec --codes $link] 0 2
} -result {1 1 1}

test same-5 {system refuses a specification that its own result would replace} -body {
    set out [fresh same_system]
    file mkdir [file join $out system]
    set spec [file join $out system reference.tcl]
    file copy -force [file join $root specs reference.tcl] $spec
    lassign [refused "sakit: out = $spec: is also the input spec" system --points 2048 --spec $spec --out $out] code lines matched
    list $code $lines $matched [expr {[readfile $spec] eq [readfile [file join $root specs reference.tcl]]}]
} -result {1 1 1 1}

test same-6 {loads refuses a system result in the place of its own output} -body {
    set out [fresh same_loads]
    file mkdir [file join $out size]
    set path [file join $out size int1_loads.spice]
    file copy -force [file join $cases system_small.tcl] $path
    lrange [refused "sakit: out = $path: is also the input system" loads --system $path --out $out] 0 2
} -result {1 1 1}

# One line for a long value

test oneline-1 {a sizes file given as a specification is one short line} -body {
    lassign [refused "sakit: int1_pair = *...: unknown key" system --spec $first_cut --points 2048 --out [fresh oneline_sizes]] code lines matched output
    list $code $lines $matched [expr {[string length $output] < 120}]
} -result {1 1 1 1}

test oneline-2 {a system result given as a specification is one short line} -body {
    lassign [refused "sakit: * = *: unknown key" loop --spec [file join $cases system_small.tcl]] code lines matched output
    list $code $lines $matched [expr {[string length $output] < 120}]
} -result {1 1 1 1}

test oneline-4 {a value with an unbalanced quote or brace is cut as text} -body {
    lappend ::auto_path [file join $::root sakit]
    package require sakit
    join [list [sakit::short "\"abc"] [sakit::short "a \{b\n c"] [string length [sakit::short [string repeat "x " 50]]]] |
} -result "\"abc|a \{b c|40"

# Kits

test kit-3 {layout refuses an installed kit that Sakit does not draw with, before Magic} -body {
    set out [fresh kit_layout]
    lassign [refused "sakit: kit = sky130A: Sakit draws with the device generators and symbols of ihp-sg13g2 only" \
        layout --sizes $first_cut --kit sky130A --out $out int1_pair] code lines matched
    list $code $lines $matched [leftovers $out]
} -result {1 1 1 {}}

test kit-4 {netlist refuses an installed kit that Sakit does not draw with, before xschem} -body {
    set out [fresh kit_netlist]
    lassign [refused "sakit: kit = sky130A: Sakit draws with the device generators and symbols of ihp-sg13g2 only" \
        netlist --sizes $first_cut --kit sky130A --out $out int1_pair] code lines matched
    list $code $lines $matched [leftovers $out]
} -result {1 1 1 {}}

test kit-5 {netlist refuses a kit that is not installed} -body {
    lrange [refused "sakit: kit = nokit: not installed under PDK_ROOT*" netlist --sizes $first_cut --kit nokit int1_pair] 0 2
} -result {1 1 1}

test kit-6 {a kit whose Magic library lacks a generator the cell calls is refused} -body {
    lappend ::auto_path [file join $::root sakit]
    package require sakit
    set kit [dict create name ihp-sg13g2 path [fresh kit_bare]]
    file mkdir [file join [dict get $kit path] libs.tech magic]
    sakit_error {sakit::kit::serves $::root $kit layout int1_pair}
} -result {kit = ihp-sg13g2: has no Magic generator sg13g2::sg13_lv_pmos, which int1_pair is drawn with}

test kit-7 {a kit whose xschem library lacks a symbol the schematic uses is refused} -body {
    lappend ::auto_path [file join $::root sakit]
    package require sakit
    set kit [dict create name ihp-sg13g2 path [fresh kit_bare_xschem]]
    sakit_error {sakit::kit::serves $::root $kit netlist int1_caparray}
} -result {kit = ihp-sg13g2: has no xschem symbol sg13g2_pr/cap_cmim.sym, which int1_caparray is drawn with}

# Scratch

test scratch-1 {a run that works leaves no OUT/tmp} -body {
    set out [fresh scratch_loads]
    lassign [run_sakit loads --system [file join $cases system_small.tcl] --out $out] code
    list $code [leftovers $out]
} -result {0 {size size/int1_loads.spice}}

test scratch-2 {layout and netlist leave only their views} -body {
    set out [fresh scratch_views]
    lassign [run_sakit layout --sizes $first_cut --out $out int1_pair] layout
    lassign [run_sakit netlist --sizes $first_cut --out $out int1_pair] netlist
    list $layout $netlist [leftovers $out]
} -result {0 0 {gds gds/int1_pair.gds spice spice/int1_pair.spice xschem xschem/int1_pair.sch}}

test scratch-3 {a failed layout keeps its scratch and names it} -body {
    set out [fresh scratch_failed]
    set folder [fresh broken_magic_scratch]
    set path [file join $folder magic]
    set channel [open $path w]
    puts $channel "#!/bin/sh\nexit 1"
    close $channel
    file attributes $path -permissions 0755
    with_env PATH "$folder:$::env(PATH)" {
        lassign [refused "sakit: cell = int1_pair: Magic did not finish the layout (see */tmp/layout.*/int1_pair/magic.log)" \
            layout --sizes $first_cut --out $out int1_pair] code lines matched output
    }
    regexp {see (\S+)/int1_pair/magic.log} $output -> scratch
    list $code $lines $matched [file isfile [file join $scratch int1_pair draw.tcl]]
} -result {1 1 1 1}

test scratch-4 {a refused input leaves no scratch} -body {
    set out [fresh scratch_refused]
    lassign [run_sakit loads --system [makeFile "units \{" broken_result.tcl] --out $out] code
    list $code [leftovers $out]
} -result {1 {}}

# Long runs

test long-1 {a record that would run past the sample limit is refused with its count} -body {
    lrange [refused "sakit: points = 1048576: the run would take 186828800 loop samples, more than the limit of 50000000 (see sakit help)" \
        system --points 1048576 --out [fresh long_run]] 0 2
} -result {1 1 1}

test long-2 {the longest record under the limit is accepted by the count} -body {
    lappend ::auto_path [file join $::root sakit]
    package require sakit
    list [sakit::system::samples 2 262144 32] [sakit::system::samples 2 524288 32]
} -result {46843904 93505536}

test long-3 {the run count agrees with a count by hand at 2048 points} -body {
    lappend ::auto_path [file join $::root sakit]
    package require sakit
    # 3 sweeps of 41 levels; 32 seeds for 1024 bins of 32; the ideal loop
    # and, for each of 2 integrators, a gain search of 2 + 11 steps over
    # 160 dB to 0.1 dB and a loop search of 2 + 11 over ln(1e6) to ln(1.01)
    list [sakit::system::runs 2 2048 32] [expr {3 * 41 + 32 * (1 + 2 * (13 + 13))}]
} -result {1819 1819}

test long-4 {sakit help gives the sample limit, its reason and the least record} -body {
    lassign [run_sakit help] code output
    list $code [string match "*more than 50 million samples*" $output] [string match "*about 21 us a sample*" $output] \
        [string match "*N must be at least 2048*OSR 96*fewer than 10 in-band bins*" $output]
} -result {0 1 1 1}

cleanupTests
