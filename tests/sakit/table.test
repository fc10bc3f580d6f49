source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set small [file join $cases table_small.tsv]

# A copy of the small table with its text changed by a string map
proc table_copy {map name} {
    makeFile [string map $map [readfile $::small]] $name
}

test table-read-1 {the small table reads with its lengths, drains and sweep} -body {
    set table [sakit::table::read $small]
    list [dict get $table device] [dict get $table corner] [dict get $table lengths] [dict get $table drains]
} -result {sg13_lv_nmos tt {0.13 0.5} {0.1 0.3}}

test table-at-1 {a point between two rows interpolates linearly in gm/ID} -body {
    # gm/ID 17.5 lies halfway between 20 (1 uA/um) and 15 (5 uA/um)
    set table [sakit::table::read $small]
    list [format %.4g [sakit::table::at $table 0.13 0.3 17.5 id_per_um]] \
        [format %.4g [sakit::table::at $table 0.13 0.3 17.5 vgs_v]]
} -result {3e-06 0.35}

test table-at-2 {a drain voltage between two curves interpolates linearly in vds} -body {
    # at vds 0.1 gm/ID 17.5 is 0.3 of the way from 19 to 14: 0.9 + 0.3 * 3.6 = 1.98 uA/um;
    # at 0.3 it is 3 uA/um, so 2.49 uA/um halfway
    set table [sakit::table::read $small]
    format %.4g [sakit::table::at $table 0.13 0.2 17.5 id_per_um]
} -result {2.49e-06}

test table-at-3 {the weak-inversion side below the peak of gm/ID is not used} -body {
    # gm/ID 24 also lies between 21 and 27 below the peak, at vgs 0.25
    set table [sakit::table::read $small]
    format %.4g [sakit::table::at $table 0.5 0.3 24 vgs_v]
} -result {0.33}

test table-at-4 {an exact row is returned as it stands} -body {
    set table [sakit::table::read $small]
    format %.4g [sakit::table::at $table 0.13 0.3 15 gm_gds]
} -result {25}

test table-along-1 {a lookup by current density gives gm/ID} -body {
    set table [sakit::table::read $small]
    format %.4g [sakit::table::along $table 0.13 0.3 id_per_um 3e-6 gm_id]
} -result {17.5}

test table-outside-1 {gm/ID above the peak fails with device, corner and value named} -body {
    set table [sakit::table::read $small]
    sakit_error {sakit::table::at $table 0.13 0.3 25.5 id_per_um}
} -match glob -result {gm_id = 25.5: outside the sg13_lv_nmos table at tt at l = 0.13 um, vds = 0.3 V (6 to 25 *}

test table-outside-2 {gm/ID below the last row fails} -body {
    set table [sakit::table::read $small]
    sakit_error {sakit::table::at $table 0.13 0.3 5.9 id_per_um}
} -match glob -result {gm_id = 5.9: outside the sg13_lv_nmos table at tt*}

test table-outside-3 {a length that is not in the table fails} -body {
    set table [sakit::table::read $small]
    sakit_error {sakit::table::at $table 0.25 0.3 15 id_per_um}
} -result {l = 0.25: not a length of the sg13_lv_nmos table at tt (0.13, 0.5 um)}

test table-outside-4 {a drain voltage outside the table fails} -body {
    set table [sakit::table::read $small]
    sakit_error {sakit::table::at $table 0.13 0.35 15 id_per_um}
} -result {vds = 0.35: outside the sg13_lv_nmos table at tt (0.1 to 0.3 V)}

test table-outside-5 {an unknown quantity fails} -body {
    set table [sakit::table::read $small]
    sakit_error {sakit::table::at $table 0.13 0.3 15 vth}
} -match glob -result {quantity = vth: not a table column *}

test table-worst-1 {the worst corner is found whichever order the corners come in} -body {
    set tt [sakit::table::read $small]
    set slow [sakit::table::read [table_copy {"corner tt" "corner ss_hot" "\t5e-06\t15\t" "\t4e-06\t15\t"} slow.tsv]]
    list [sakit::table::worst [dict create tt $tt ss_hot $slow] 0.13 0.3 15 id_per_um least] \
        [sakit::table::worst [dict create ss_hot $slow tt $tt] 0.13 0.3 15 id_per_um least] \
        [sakit::table::worst [dict create tt $tt ss_hot $slow] 0.13 0.3 15 id_per_um greatest] \
        [sakit::table::worst [dict create ss_hot $slow tt $tt] 0.13 0.3 15 id_per_um greatest]
} -result {{ss_hot 4e-6} {ss_hot 4e-6} {tt 5e-6} {tt 5e-6}}

test table-worst-2 {a tie goes to the first corner} -body {
    set tt [sakit::table::read $small]
    set copy [sakit::table::read [table_copy {"corner tt" "corner ss_hot"} same.tsv]]
    lindex [sakit::table::worst [dict create ss_hot $copy tt $tt] 0.13 0.3 15 gm_gds least] 0
} -result {ss_hot}

test table-worst-3 {no corner and an unknown sense fail} -body {
    set tt [sakit::table::read $small]
    list [sakit_error {sakit::table::worst {} 0.13 0.3 15 gm_gds least}] \
        [sakit_error {sakit::table::worst [dict create tt $tt] 0.13 0.3 15 gm_gds worst}]
} -result {{tables = (none): no corner to choose from} {sense = worst: least or greatest}}

test table-bad-1 {a missing table fails and names the step that writes it} -body {
    sakit_error {sakit::table::load [file join [temporaryDirectory] nothing] tt sg13_lv_nmos}
} -match glob -result {table = *nothing/tt-sg13_lv_nmos.tsv: cannot be read (run sakit gmid)}

test table-bad-2 {a field that is not a number fails with its line} -body {
    sakit_error {sakit::table::read [table_copy {"\t5e-06\t15\t" "\tfive\t15\t"} garbled.tsv]}
} -match glob -result {table = *garbled.tsv: line 12 holds 'five', not a number}

test table-bad-3 {a short row fails} -body {
    set text [readfile $small]
    set path [makeFile [string range $text 0 end-10] short.tsv]
    sakit_error {sakit::table::read $path}
} -match glob -result {table = *short.tsv: line 24 has 13 fields, not 14}

test table-bad-4 {a header with a column missing fails} -body {
    sakit_error {sakit::table::read [table_copy {"\tsid_per_um" ""} header.tsv]}
} -match glob -result {table = *header.tsv: line 4 has columns *}

test table-bad-5 {a table without its sweep line fails} -body {
    sakit_error {sakit::table::read [table_copy {"# sweep" "# swept"} nosweep.tsv]}
} -match glob -result {table = *nosweep.tsv: no sweep line}

test table-bad-6 {a missing curve fails} -body {
    set kept {}
    foreach line [split [readfile $small] \n] {
        if {![string match "0.5\t0.1\t*" $line]} {
            lappend kept $line
        }
    }
    sakit_error {sakit::table::read [makeFile [join $kept \n] nocurve.tsv]}
} -match glob -result {table = *nocurve.tsv: no curve at l = 0.5 um, vds = 0.1 V}

cleanupTests
