source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set limits [file join $root signoff int1.limits.toml]
set good [file join $cases tablecheck]

proc verdict {table simulated} {
    if {[catch {sakit::tablecheck::compare sg13_lv_nmos id_per_um $table $simulated} message]} {
        return "fails: $message"
    }
    return passes
}

# A copy of the good tables in which EDIT rewrites the NMOS table's text
proc doctored {name edit} {
    set folder [makeDirectory $name]
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        set text [readfile [file join $::good tt-$device.tsv]]
        if {$device eq "sg13_lv_nmos"} {
            set text [apply [list text $edit] $text]
        }
        set channel [open [file join $folder tt-$device.tsv] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# Every data row with one column scaled
proc scaled {text column factor} {
    set lines {}
    set index -1
    foreach line [split $text \n] {
        set fields [split $line \t]
        if {[string match "#*" $line] || [llength $fields] < 2} {
            lappend lines $line
        } elseif {$index < 0} {
            set index [lsearch -exact $fields $column]
            lappend lines $line
        } else {
            lset fields $index [expr {[lindex $fields $index] * $factor}]
            lappend lines [join $fields \t]
        }
    }
    join $lines \n
}

test tablecheck-1 {1.0099 times passes and 1.0101 times fails, with either side the larger} -body {
    list [verdict 1e-6 1.0099e-6] [verdict 1.0099e-6 1e-6] [verdict 1e-6 1.0101e-6] [verdict 1.0101e-6 1e-6]
} -result {passes passes {fails: sg13_lv_nmos.id_per_um = table 1e-06, simulated 1.0101e-06: differ by +1.010%, more than 1%} {fails: sg13_lv_nmos.id_per_um = table 1.0101e-06, simulated 1e-06: differ by -1.010%, more than 1%}}

test tablecheck-2 {a zero, negative or non-numeric figure fails rather than passing} -body {
    lmap pair {{0 1e-6} {1e-6 -1e-6} {1e-6 nan} {abc 1e-6}} {
        lassign $pair table simulated
        verdict $table $simulated
    }
} -result {{fails: sg13_lv_nmos.id_per_um = table 0: not a positive number} {fails: sg13_lv_nmos.id_per_um = simulated -1e-6: not a positive number} {fails: sg13_lv_nmos.id_per_um = simulated nan: not a positive number} {fails: sg13_lv_nmos.id_per_um = table abc: not a positive number}}

test tablecheck-3 {the printed line names device, quantity, both values and the error} -body {
    sakit::tablecheck::line sg13_lv_pmos cgg_per_um 1.5e-15 1.497e-15
} -result {tablecheck sg13_lv_pmos cgg_per_um table 1.5e-15 simulated 1.497e-15 error -0.200%}

test tablecheck-4 {the deck simulates 20 um in four fingers at the corner's process and temperature} -body {
    set text [sakit::tablecheck::deck sg13_lv_pmos {name ss_hot process ss vdd 1.08 temp 85} 0.13 0.45 0.3]
    list [regexp -all -line {^X1 d g 0 0 sg13_lv_pmos w=20.0u l=0.13u ng=4$} $text] \
        [regexp -all -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] [regexp -all -line {^\.temp 85$} $text] \
        [regexp -all -line {^Vg g 0 dc -0.45 ac 1$} $text] [regexp -all -line {^Vd d 0 dc -0.3$} $text] \
        [regexp -all -line {^(op|ac lin 1 1e6 1e6)$} $text]
} -result {1 1 1 1 1 2}

set output_good [run_sakit tablecheck --gmid $good --limits $limits --out [makeDirectory good]]

test tablecheck-5 {on the good tables every figure is printed, and ID/W and gm/ID agree within 1%} -body {
    set output [lindex $output_good 1]
    list [regexp -all -line {^tablecheck sg13_lv_(nmos|pmos) (id_per_um|gm_id|cgg_per_um) table \S+ simulated \S+ error [-+]\d+\.\d+%$} $output] \
        [regexp -all -line {^tablecheck sg13_lv_(nmos|pmos) (id_per_um|gm_id) table \S+ simulated \S+ error [-+]0\.\d+%$} $output]
} -result {6 4}

test tablecheck-6 {the good tables pass as a whole, gate capacitance included} -body {
    lassign $output_good code output
    list $code [string match "*sakit: tablecheck passed at tt, L 0.13 um, vds 0.3 V, gm/ID 15 (6 figures, *" $output]
} -result {0 1}

test tablecheck-7 {a table with id_per_um doubled fails in one line naming device, quantity and both values} -body {
    set folder [doctored doubled {scaled $text id_per_um 2.0}]
    lassign [run_sakit tablecheck --gmid $folder --limits $limits --out [makeDirectory doubled_out]] code output
    set last [lindex [split $output \n] end]
    list $code [regexp {^sakit: sg13_lv_nmos\.id_per_um = table \S+, simulated \S+: differ by -\d+\.\d+%, more than 1%} $last] \
        [regexp -all -line {^tablecheck sg13_lv_pmos (id_per_um|gm_id) .* error [-+]0\.\d+%$} $output]
} -result {1 1 2}

test tablecheck-8 {missing, garbled and short tables fail in one line} -body {
    set missing [makeDirectory missing]
    set garbled [doctored garbled {string map {"\t0.3\t" "\tthree tenths\t"} $text}]
    set short [doctored short {regsub -all -line {\t[^\t]*$} $text {}}]
    set results {}
    foreach {folder expected} [list \
        $missing {sakit: table = *tt-sg13_lv_nmos.tsv: cannot be read (run sakit gmid)} \
        $garbled {sakit: table = *tt-sg13_lv_nmos.tsv: line * holds 'three tenths', not a number} \
        $short {sakit: table = *tt-sg13_lv_nmos.tsv: line * has columns '*', not '*'}] {
        lassign [failing tablecheck --gmid $folder --limits $limits --out [makeDirectory bad_out]] code lines message
        lappend results [list $code $lines [string match $expected $message]]
    }
    set results
} -result {{1 1 1} {1 1 1} {1 1 1}}

test tablecheck-9 {a table of another corner or width than the check needs fails} -body {
    set other [doctored other {string map {"corner tt process tt temp 27" "corner tt process ss temp 85"} $text}]
    set same [doctored same {string map {"width_um 5.0 fingers 1" "width_um 20.0 fingers 4"} $text}]
    lmap folder [list $other $same] {
        lindex [failing tablecheck --gmid $folder --limits $limits --out [makeDirectory bad_out]] 2
    }
} -match glob -result {{sakit: table = *tt-sg13_lv_nmos.tsv: swept at ss, 85 C, not as the limits file's tt} {sakit: table = *tt-sg13_lv_nmos.tsv: swept at the check's own 20.0 um in 4 fingers, so the check would repeat it}}

test tablecheck-10 {a corner that the limits file lacks and an unknown length fail} -body {
    list [lindex [failing tablecheck --gmid $good --limits $limits --corner nocorner --out [makeDirectory bad_out]] 2] \
        [lindex [failing tablecheck --gmid $good --limits $limits --l 0.14 --out [makeDirectory bad_out]] 2]
} -match glob -result {{sakit: corner = nocorner: not a corner of *int1.limits.toml (tt, ss_hot, ss_cold, ff_cold, sf_cold, fs_hot)} {sakit: l = 0.14: not a length of the sg13_lv_nmos table at tt (*)}}

cleanupTests
