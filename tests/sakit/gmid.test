source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set limits [file join $root signoff int1.limits.toml]
set drains {0.05 0.075 0.1 0.125 0.15 0.2 0.3 0.6}

# vdsat_eff

test vdsat-1 {a crossing between two drain voltages is interpolated} -body {
    # reference 18 at 0.3 V, half 9, crossed between 8 at 0.125 V and 12 at 0.15 V
    format %.6f [sakit::gmid::vdsat_eff $drains {2 4 6 8 12 14 18 20}]
} -result 0.131250

test vdsat-2 {the first crossing below the reference counts, not a lower one} -body {
    # 7 at 0.15 V is below half, crossed from 11 at 0.2 V; the rise again
    # at 0.1 V does not matter
    format %.6f [sakit::gmid::vdsat_eff $drains {2 4 10 10 7 11 18 20}]
} -result 0.175000

test vdsat-3 {a curve still above half at 0.05 V gives 0.05} -body {
    sakit::gmid::vdsat_eff $drains {10 11 12 13 14 15 16 17}
} -result 0.05

test vdsat-4 {a curve that never rises to its value at 0.3 V gives 0.05} -body {
    sakit::gmid::vdsat_eff $drains {30 28 26 24 22 20 16 10}
} -result 0.05

test vdsat-5 {a drain voltage exactly at half is where the curve crosses} -body {
    format %.6f [sakit::gmid::vdsat_eff $drains {2 4 6 9 12 14 18 20}]
} -result 0.125000

test vdsat-6 {drain voltages without 0.3 V, a zero reference and a short list fail} -body {
    lmap case [list [list {0.05 0.1} {1 2}] [list $drains {1 2 3 4 5 6 0 8}] [list $drains {1 2 3}]] {
        catch {sakit::gmid::vdsat_eff {*}$case} message
        set message
    }
} -result {{vds = 0.05 0.1: holds no 0.3 V, the reference of vdsat_eff} {gm_gds = 0: not positive at vds 0.3 V} {gm_gds = 1 2 3: 3 values for 8 drain voltages}}

# Gate grid

test grid-1 {the grid tops out at the highest supply, in either order} -body {
    list [sakit::gmid::top {a {vdd 1.2} b {vdd 1.32}}] [sakit::gmid::top {b {vdd 1.32} a {vdd 1.2}}] \
        [sakit::gmid::top {a {vdd 1.234}}]
} -result {1.32 1.32 1.23}

test grid-2 {133 gate voltages from 0 to 1.32 V for the limits file} -body {
    set grid [sakit::gmid::grid [sakit::gmid::top [sakit::corners::read $limits]]]
    list [llength $grid] [lindex $grid 0] [lindex $grid 1] [lindex $grid 7] [lindex $grid end]
} -result {133 0 0.01 0.07 1.32}

# Command line

test command-1 {--list names the twelve tables of a full run} -body {
    lassign [run_sakit gmid --list] code output
    list $code [llength [split $output \n]] [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result {0 12 build/gmid/tt-sg13_lv_nmos.tsv build/gmid/fs_hot-sg13_lv_pmos.tsv}

test command-2 {a corner that the limits file lacks fails in one line naming it} -body {
    failing gmid --corner nokit_corner --out [makeDirectory out_corner]
} -match glob -result {1 1 {sakit: corner = nokit_corner: not a corner of *int1.limits.toml (tt, *)}}

test command-3 {a device other than the two fails in one line naming it} -body {
    failing gmid --device nokit_nmos --out [makeDirectory out_device]
} -match glob -result {1 1 {sakit: device = nokit_nmos: not a swept device (*)}}

# One real sweep, cut down so that the suite stays short: one length, the
# lowest and the reference drain voltage, 50 mV gate steps
set sakit::gmid::lengths {0.13}
set sakit::gmid::drains {0.05 0.3}
set sakit::gmid::step 0.05
set out [makeDirectory out_sweep]
sakit::gmid::run [dict create limits $limits corner tt device "" out $out list 0]

proc table {device} {
    set lines [split [string trim [readfile [file join $::out gmid tt-$device.tsv]]] \n]
    set rows [lmap line [lrange $lines 3 end] {split $line \t}]
    return [list [lrange $lines 0 2] $rows]
}

proc row {rows vds vgs} {
    foreach row $rows {
        if {[lindex $row 1] == $vds && abs([lindex $row 2] - $vgs) < 1e-9} {
            return $row
        }
    }
    error "no row at vds $vds, vgs $vgs"
}

test sweep-1 {the table begins with its writer, its sweep and the columns} -body {
    lassign [table sg13_lv_nmos] head
    list [expr {[lindex $head 0] eq "# Written by sakit gmid from $limits; rerun it rather than edit"}] \
        [lindex $head 1] [lindex $head 2]
} -result [list 1 {# sweep device sg13_lv_nmos corner tt process tt temp 27 vdd 1.2 width_um 10.0 fingers 2} \
    [join {l_um vds_v vgs_v id_per_um gm_id gm_gds ft_hz vdsat_v vdsat_eff_v cgg_per_um cdd_per_um gm_per_um gds_per_um sid_per_um} \t]]

test sweep-2 {rows are whole and sorted by l, vds and vgs} -body {
    lassign [table sg13_lv_pmos] head rows
    set sorted [lsort -real -index 0 [lsort -real -index 1 [lsort -real -index 2 $rows]]]
    list [llength $rows] [expr {$rows eq $sorted}] [lsort -unique [lmap row $rows {llength $row}]] \
        [lindex $rows 0 2] [lindex $rows end 2]
} -result {54 1 14 0 1.3}

test sweep-3 {gm/ID in weak inversion is near q/(n kT) at 27 C} -body {
    lmap device {sg13_lv_nmos sg13_lv_pmos} {
        lassign [table $device] head rows
        set gmid [lindex [row $rows 0.3 0.2] 4]
        expr {$gmid > 20 && $gmid < 35}
    }
} -result {1 1}

test sweep-4 {the gate capacitance of the NMOS at L 0.13 um in strong inversion} -body {
    # 1.69 fF/um in the full tt table at vgs 1.0 V, vds 0.3 V, two fingers
    lassign [table sg13_lv_nmos] head rows
    set cgg [lindex [row $rows 0.3 1.0] 9]
    expr {$cgg > 1.5e-15 && $cgg < 1.9e-15}
} -result 1

test sweep-5 {vdsat_eff is one value per gate voltage on the rows of both drain voltages} -body {
    lassign [table sg13_lv_nmos] head rows
    set same 1
    foreach vgs {0.2 0.5 1.0} {
        set low [lindex [row $rows 0.05 $vgs] 8]
        set high [lindex [row $rows 0.3 $vgs] 8]
        set same [expr {$same && $low == $high && $low >= 0.05 && $low < 0.3}]
    }
    set same
} -result 1

test sweep-6 {the run folders are gone after a sweep} -body {
    glob -nocomplain -directory [file join $out tmp] *
} -result {}

# Real ngspice output of the cut-down sweep, then damaged copies of it
set kit [sakit::kit::find ihp-sg13g2]
set corners [sakit::corners::read $limits]
set grid [sakit::gmid::grid [sakit::gmid::top $corners]]
set source [sakit::ngspice::folder $kit [makeDirectory out_raw] gmid]
sakit::ngspice::run $kit $source gmid [sakit::gmid::deck [dict get $corners tt] tt sg13_lv_nmos $grid]

proc damaged {name file change} {
    set folder [makeDirectory damaged_$name]
    foreach raw {dc.raw ac.raw noise.raw} {
        file copy -force [file join $::source $raw] $folder
    }
    set path [file join $folder $file]
    set text [readfile $path]
    set channel [open $path w]
    puts -nonewline $channel [apply [list text $change] $text]
    close $channel
    return $folder
}

proc tabulate {folder} {
    set failed [catch {sakit::gmid::tabulate $folder $::limits tt [dict get $::corners tt] sg13_lv_nmos $::grid} message]
    regsub -all [string map {. \\.} $folder] $message DIR message
    list $failed $message [glob -nocomplain -directory $folder *.tsv]
}

test raw-1 {the undamaged output gives a table} -body {
    set folder [damaged none ac.raw {set text}]
    lassign [tabulate $folder] failed message
    list $failed [file tail [lindex $message 0]] [lindex $message 1]
} -result {0 tt-sg13_lv_nmos.tsv 54}

test raw-2 {a garbled gate current fails and writes no table} -body {
    # the imaginary part of i(vg1) in the third AC plot loses its exponent
    set folder [damaged garbled ac.raw {
        set blocks [split [string map {Title: \x01} $text] \x01]
        set block [lindex $blocks 3]
        regexp -line {^\t(\d+)\ti\(vg1\)\t} $block -> column
        set lines [split $block \n]
        set at [expr {[lsearch -exact $lines Values:] + 1 + $column}]
        lset lines $at [regsub {,(-?[0-9.]+)e[-+][0-9]+$} [lindex $lines $at] {,\1.5}]
        lset blocks 3 [join $lines \n]
        string map {\x01 Title:} [join $blocks \x01]
    }]
    tabulate $folder
} -match glob -result {1 {raw = DIR/ac.raw: plot 3 holds '*,*.*.5', not a number} {}}

test raw-3 {a nan in the noise fails and writes no table} -body {
    set folder [damaged nan noise.raw {
        regsub {(Values:\n[^\n]*\n)[^\n]*} $text "\\1\tnan"
    }]
    tabulate $folder
} -result {1 {raw = DIR/noise.raw: plot 1 holds 'nan', not a number} {}}

test raw-4 {noise output cut short in its last plot fails and writes no table} -body {
    set folder [damaged short noise.raw {string range $text 0 end-200}]
    tabulate $folder
} -match glob -result {1 {raw = DIR/noise.raw: plot 27 holds * words, not 1 points of * vectors} {}}

test raw-5 {a missing gate voltage in the DC sweep fails and writes no table} -body {
    set folder [damaged point dc.raw {
        regsub {No. Points: 27} [regsub {\n 26\t[^ ]*$} $text "\n"] {No. Points: 26}
    }]
    tabulate $folder
} -result {1 {raw = DIR/dc.raw: plot 1 is 'DC transfer characteristic' of 26 points, not 'DC transfer characteristic' of 27} {}}

test raw-6 {an AC plot fewer fails and writes no table} -body {
    set folder [damaged plots ac.raw {string range $text 0 [string last Title: $text]-1}]
    tabulate $folder
} -result {1 {raw = DIR/ac.raw: holds 26 plots, not 27} {}}

# A stand-in ngspice that exits cleanly and writes nothing
proc silent_ngspice {} {
    set folder [makeDirectory silent_ngspice]
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\necho 'ngspice stand-in'"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

test command-4 {ngspice that writes nothing fails the step and leaves the earlier table} -body {
    set out [makeDirectory out_silent]
    file mkdir [file join $out gmid]
    set earlier [makeFile "earlier table\n" tt-sg13_lv_nmos.tsv [file join $out gmid]]
    with_env PATH "[silent_ngspice]:$::env(PATH)" {
        lassign [failing gmid --corner tt --device sg13_lv_nmos --out $out] code lines output
    }
    list $code $lines [string match "*raw = *dc.raw: ngspice wrote no DC transfer characteristic" $output] \
        [readfile $earlier] [glob -nocomplain -tails -directory [file join $out gmid] *]
} -result {1 1 1 {earlier table
} tt-sg13_lv_nmos.tsv}

cleanupTests
