# Capacitor array plan and size checks
source [file join [file dirname [info script]] common.tcl]
source [file join $root layout int1_caparray.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set base_sizes {unit_w 5.75 unit_l 5.75 cs 15 dac 15 ci 23}

proc count_codes {plan pattern} {
    set count 0
    foreach line [dict get $plan grid] {
        foreach code $line {
            if {[string match $pattern $code]} {
                incr count
            }
        }
    }
    return $count
}

# Core cells, with the ring taken off
proc core_cells {plan} {
    set cells {}
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
    for {set j 1} {$j < $rows - 1} {incr j} {
        for {set i 1} {$i < $columns - 1} {incr i} {
            lappend cells [list $i $j [lindex [dict get $plan grid] $j $i]]
        }
    }
    return $cells
}

proc largest_offset {plan} {
    set largest 0.0
    dict for {name offset} [dict get $plan offsets] {
        lassign $offset dx dy
        set largest [expr {max($largest, hypot($dx, $dy))}]
    }
    return $largest
}

# Grid of 5 x 3 core cells without fillers, for sakit::caparray::assign alone
proc assign_5x3 {counts restrict} {
    for {set k 0} {$k < 15} {incr k} {
        set i [expr {$k % 5}]
        set j [expr {$k / 5}]
        lappend xs [expr {2 * $i - 4}]
        lappend ys [expr {2 * $j - 2}]
        lappend edge [expr {$i == 0 || $j == 0 || $i == 4 || $j == 2}]
    }
    return [sakit::caparray::assign [lrepeat 15 ""] $counts 5 3 $xs $ys $edge $restrict]
}

proc scratch {name} {
    set path [file join $::root build test-$name.[pid]]
    file delete -force $path
    file mkdir $path
    return $path
}

# First cut

test plan-1.1 {first cut fills an 11 x 5 core with two fillers} {
    set plan [sakit::caparray::plan $base_sizes]
    list [dict get $plan core_columns] [dict get $plan core_rows] [dict get $plan fillers] \
        [dict get $plan columns] [dict get $plan rows]
} {11 5 2 13 7}

test plan-1.2 {every group keeps its count and every DAC unit appears once} {
    set plan [sakit::caparray::plan $base_sizes]
    set names {}
    foreach cell [core_cells $plan] {
        if {[string match D* [lindex $cell 2]]} {
            lappend names [lindex $cell 2]
        }
    }
    list [count_codes $plan S] [count_codes $plan I] [llength [lsort -unique $names]] \
        [count_codes $plan F] [count_codes $plan R]
} {15 23 15 2 36}

test plan-1.3 {first cut centroids coincide with the array centre} {
    expr {[largest_offset [sakit::caparray::plan $base_sizes]] < 1e-9}
} 1

test plan-1.4 {fillers sit on the core boundary} {
    set plan [sakit::caparray::plan $base_sizes]
    set misplaced 0
    foreach cell [core_cells $plan] {
        lassign $cell i j code
        if {$code eq "F" && $i > 1 && $j > 1 && $i < [dict get $plan columns] - 2 && $j < [dict get $plan rows] - 2} {
            incr misplaced
        }
    }
    set misplaced
} 0

test plan-1.5 {DAC units of the first cut stay off the core boundary} {
    set plan [sakit::caparray::plan $base_sizes]
    set outside 0
    foreach cell [core_cells $plan] {
        lassign $cell i j code
        if {[string match D* $code] && ($i == 1 || $j == 1 || $i == [dict get $plan columns] - 2 || $j == [dict get $plan rows] - 2)} {
            incr outside
        }
    }
    list $outside [dict get $plan dac_inner]
} {0 1}

test plan-1.6 {pitches follow the unit size} {
    set plan [sakit::caparray::plan $base_sizes]
    list [dict get $plan pitch_x] [dict get $plan pitch_y]
} {7.55 8.15}

test plan-1.7 {the first two DAC units are mirror images} {
    set plan [sakit::caparray::plan $base_sizes]
    foreach cell [core_cells $plan] {
        lassign $cell i j code
        set at($code) [list [expr {$i - 6}] [expr {$j - 3}]]
    }
    lassign $at(D0) x0 y0
    lassign $at(D1) x1 y1
    list [expr {$x0 + $x1}] [expr {$y0 + $y1}]
} {0 0}

# Core size and its limits

test core-2.1 {three units fill one row, at the 3:1 side limit} {
    sakit::caparray::core {1 1 1}
} {3 1}

test core-2.2 {four units would pass the side limit in one row, so two rows} {
    sakit::caparray::core {1 1 2}
} {2 2}

test core-2.3 {odd counts take odd sides over a smaller even grid} {
    sakit::caparray::core {15 15 23}
} {11 5}

test core-2.4 {even counts may take an even side} {
    sakit::caparray::core {16 16 24}
} {8 7}

test core-2.5 {list order, greater first} {
    sakit::caparray::before {2 1} {1 2}
} 0

test core-2.6 {list order, smaller first} {
    sakit::caparray::before {1 2} {2 1}
} 1

test core-2.7 {list order, equal lists} {
    sakit::caparray::before {1 2} {1 2}
} 0

test core-2.8 {candidates by area, a later 3 x 3 ahead of 5 x 2, and wide ahead of tall} {
    lrange [sakit::caparray::cores {3 3 2}] 0 3
} {{4 2} {2 4} {3 3} {5 2}}

test core-2.13 {twelve fillers fill the twelve boundary cells of 5 x 3, fifteen do not fit 6 x 3} {
    set cores [sakit::caparray::cores {1 1 1}]
    list [expr {{5 3} in $cores}] [expr {{6 3} in $cores}] [expr {{2 4} in $cores}]
} {1 0 1}

test core-2.9 {one filler cannot be centred} {
    sakit::caparray::centrable {15 15 18} 7 7
} 0

test core-2.10 {no filler and two fillers can} {
    list [sakit::caparray::centrable {15 15 19} 7 7] [sakit::caparray::centrable {15 15 17} 7 7]
} {1 1}

test core-2.11 {an even side refuses an odd count and takes even ones} {
    list [sakit::caparray::centrable {15 15 10} 8 5] [sakit::caparray::centrable {16 16 24} 8 7]
} {0 1}

test core-2.12 {with one filler on 7 x 7, the planner goes on to a centred core} {
    set plan [sakit::caparray::plan {unit_w 5.95 unit_l 5.95 cs 15 dac 15 ci 18}]
    list [dict get $plan core_columns] [dict get $plan core_rows] [dict get $plan fillers] \
        [expr {[largest_offset $plan] < 0.01}]
} {11 5 7 1}

# DAC units inside, just at and just past the room the interior has

test inner-3.1 {three DAC units fill the three inner cells of a 5 x 3 core} {
    lassign [assign_5x3 {6 3 6} 1] group sums swaps inside
    list [lrange $group 6 8] $inside $sums
} {{1 1 1} 1 {0 0 0 0 0 0}}

test inner-3.2 {four DAC units do not fit inside, so the DAC uses boundary cells} {
    lassign [assign_5x3 {5 4 6} 1] group sums swaps inside
    list $inside [llength [lsearch -all $group 1]] $sums
} {0 4 {0 0 0 0 0 0}}

test inner-3.3 {one filler leaves a single cell that no centred assignment takes} -body {
    set group [lrepeat 15 ""]
    lset group 0 filler
    for {set k 0} {$k < 15} {incr k} {
        lappend xs [expr {2 * ($k % 5) - 4}]
        lappend ys [expr {2 * ($k / 5) - 2}]
        lappend edge [expr {$k % 5 == 0 || $k / 5 == 0 || $k % 5 == 4 || $k / 5 == 2}]
    }
    sakit::caparray::assign $group {5 3 6} 5 3 $xs $ys $edge 1 0
} -returnCodes error -result {fillers off the centre}

# Core of 5 x 5 with every cell free, for the cut triple
proc free_5x5 {} {
    for {set k 0} {$k < 25} {incr k} {
        lappend xs [expr {2 * ($k % 5) - 4}]
        lappend ys [expr {2 * ($k / 5) - 4}]
        lappend inner [expr {$k % 5 > 0 && $k / 5 > 0 && $k % 5 < 4 && $k / 5 < 4}]
    }
    for {set k 0} {$k < 12} {incr k} {
        lappend pairs $k
    }
    return [list $xs $ys $inner $pairs]
}

test inner-3.4 {a cut triple puts the DAC side inside and both sides sum to zero} {
    lassign [free_5x5] xs ys inner pairs
    lassign [sakit::caparray::couple [lrepeat 25 ""] $xs $ys $inner $inner $pairs 1] side other
    set sums {}
    foreach cells [list $side $other] {
        set x 0
        set y 0
        foreach k $cells {
            incr x [lindex $xs $k]
            incr y [lindex $ys $k]
        }
        lappend sums $x $y
    }
    set inside 0
    foreach k $side {
        incr inside [lindex $inner $k]
    }
    list $inside $sums [llength [lsort -unique [concat $side $other]]]
} {3 {0 0 0 0} 6}

test inner-3.5 {no inner triple for the DAC is an error} -body {
    lassign [free_5x5] xs ys inner pairs
    sakit::caparray::couple [lrepeat 25 ""] $xs $ys [lrepeat 25 0] [lrepeat 25 0] $pairs 1
} -returnCodes error -result {no zero-sum triple left}

# Column tallies for sakit::caparray::widest: S, DAC and I units in each column
proc tally {columns} {
    set i 0
    foreach column $columns {
        lassign $column s d c
        set ::count(0,$i) $s
        set ::count(1,$i) $d
        set ::count(2,$i) $c
        incr i
    }
    return [sakit::caparray::widest $i ::count]
}

test inner-3.6 {widest column first} {
    tally {{1 2 1} {1 0 1}}
} {4 1}

test inner-3.7 {widest column last} {
    tally {{1 0 1} {1 2 1}}
} {4 1}

test inner-3.8 {two columns equally wide} {
    tally {{1 1 0} {0 1 1}}
} {2 2}

test inner-3.9 {a DAC pair stacked in the middle column moves out to an S pair} {
    set group {0 1 2 2 1 2 2 1 0}
    set spread [sakit::caparray::spread $group 3 [lrepeat 9 1] [lrepeat 9 1]]
    list $spread [sakit::caparray::sums $spread {-2 0 2 -2 0 2 -2 0 2} {-2 -2 -2 0 0 0 2 2 2}]
} {{1 0 2 2 1 2 2 0 1} {0 0 0 0 0 0}}

test inner-3.10 {a DAC pair does not move to cells on the boundary} {
    set inner {0 1 0 0 1 0 0 1 0}
    sakit::caparray::spread {0 1 2 2 1 2 2 1 0} 3 $inner $inner
} {0 1 2 2 1 2 2 1 0}

# Offsets where the counts do not allow a common centroid. Two single
# units can never share the centre cell, so these plans fail and name
# the offsets of the smallest core.

test offset-4.1 {one unit each: Cs takes the centre and the others one pitch out} -body {
    sakit::caparray::plan {unit_w 5.75 unit_l 5.75 cs 1 dac 1 ci 1}
} -returnCodes error -result {int1_caparray = unit_w 5.75 unit_l 5.75 cs 1 dac 1 ci 1: dac centroid 7.5500 um, ci centroid 7.5500 um off the array centre}

proc offset_named {message name} {
    if {![regexp "(?:: |, )$name centroid (\\S+) um" $message -> size]} {
        return "no $name offset in: $message"
    }
    return $size
}

# By hand: the three Cs units of {3 1 1} sum to (1, 0.5) pitches from the
# centre, so Cs is off by (7.55, 8.15) / 3 * (1, 0.5) = (2.5167, 1.3583) um,
# or 2.8598 um. The single Ci unit sits half a row pitch (4.075 um) off.
test offset-4.2 {swapping the Cs and Ci counts swaps the sizes of their offsets} {
    set codes {}
    lappend codes [catch {sakit::caparray::plan {unit_w 5.75 unit_l 5.75 cs 3 dac 1 ci 1}} small_ci]
    lappend codes [catch {sakit::caparray::plan {unit_w 5.75 unit_l 5.75 cs 1 dac 1 ci 3}} small_cs]
    list $codes [offset_named $small_ci cs] [offset_named $small_cs ci] [offset_named $small_ci ci] [offset_named $small_cs cs]
} {{1 1} 2.8598 2.8598 4.0750 4.0750}

test offset-4.3 {an odd filler count is balanced by three boundary fillers} {
    set plan [sakit::caparray::plan {unit_w 5.75 unit_l 5.75 cs 15 dac 15 ci 22}]
    list [dict get $plan fillers] [expr {[largest_offset $plan] < 1e-9}]
} {3 1}

test offset-4.4 {an even side with odd counts leaves half a pitch over the count} {
    lassign [sakit::caparray::arrange {13 17 7} 8 5 0] xs ys edge group sums
    set odd {}
    foreach {x y} $sums {
        lappend odd [expr {$x % 2 != 0}]
    }
    list [sakit::caparray::centrable {13 17 7} 8 5] $odd
} {0 {1 1 1}}

test offset-4.5 {the same counts are centred on the next odd core} {
    set plan [sakit::caparray::plan {unit_w 5.0 unit_l 5.0 cs 13 dac 17 ci 7}]
    list [dict get $plan core_columns] [dict get $plan core_rows] [expr {[largest_offset $plan] < 0.01}]
} {9 5 1}

test offset-4.6 {an offset just past 10 nm fails} -body {
    sakit::caparray::check {cs 1} {cs {0.0 0.0} dac {0.0101 0.0} ci {0.0 0.0}}
} -returnCodes error -result {int1_caparray = cs 1: dac centroid 0.0101 um off the array centre}

test offset-4.7 {an offset just inside 10 nm passes} {
    sakit::caparray::check {cs 1} {cs {0.0 0.0} dac {0.0 0.0099} ci {0.0 -0.0099}}
} {}

test offset-4.8 {the larger offset is named first, Ci larger} -body {
    sakit::caparray::check {cs 1} {cs {0.5 0.0} dac {0.0 0.0} ci {0.0 0.7}}
} -returnCodes error -result {int1_caparray = cs 1: ci centroid 0.7000 um, cs centroid 0.5000 um off the array centre}

test offset-4.9 {the larger offset is named first, Cs larger} -body {
    sakit::caparray::check {cs 1} {cs {0.7 0.0} dac {0.0 0.0} ci {0.0 0.5}}
} -returnCodes error -result {int1_caparray = cs 1: cs centroid 0.7000 um, ci centroid 0.5000 um off the array centre}

test offset-4.10 {a garbled offset fails} -body {
    sakit::caparray::check {cs 1} {cs {0.0 0.0} dac {0.0} ci {0.0 0.0}}
} -returnCodes error -match glob -result {*}

# Column pitch, at and past the room for bottom-plate tracks

test pitch-5.1 {tracks of a narrow unit widen the column pitch} {
    set plan [sakit::caparray::plan {unit_w 2 unit_l 2 cs 15 dac 15 ci 23}]
    set widest 0
    foreach nets [dict get $plan tracks] {
        set widest [expr {max($widest, [llength $nets])}]
    }
    list $widest [dict get $plan pitch_x]
} {4 4.8}

test pitch-5.2 {the plate sets the pitch when its tracks fit below it} {
    set plan [sakit::caparray::plan {unit_w 2.4 unit_l 2 cs 2 dac 1 ci 3}]
    set widest 0
    foreach nets [dict get $plan tracks] {
        set widest [expr {max($widest, [llength $nets])}]
    }
    list [expr {$widest * 1.2 <= 4.2}] [dict get $plan pitch_x]
} {1 4.2}

# Bad input

test input-6.1 {a missing count is named} -body {
    sakit::caparray::plan {unit_w 5.75 unit_l 5.75 cs 15 ci 23}
} -returnCodes error -result {int1_caparray.dac = (missing): the capacitor array needs it}

test input-6.2 {a garbled count is named} -body {
    sakit::caparray::plan {unit_w 5.75 unit_l 5.75 cs fifteen dac 15 ci 23}
} -returnCodes error -result {int1_caparray.cs = fifteen: not a positive number of kind int}

test input-6.3 {a zero count is refused} -body {
    sakit::caparray::plan {unit_w 5.75 unit_l 5.75 cs 15 dac 0 ci 23}
} -returnCodes error -result {int1_caparray.dac = 0: not a positive number of kind int}

test input-6.4 {a negative unit width is refused} -body {
    sakit::caparray::plan {unit_w -5.75 unit_l 5.75 cs 15 dac 15 ci 23}
} -returnCodes error -result {int1_caparray.unit_w = -5.75: not a positive number of kind real}

test input-6.5 {a unit side 5 nm off the 10 nm grid is refused} -body {
    sakit::sizes::check {int1_caparray {unit_w 5.755 unit_l 5.75 cs 15 dac 15 ci 23}}
} -returnCodes error -result {int1_caparray.unit_w = 5.755: must be on the 10 nm grid}

test input-6.6 {the nearest sides on the grid pass} -body {
    sakit::sizes::check {int1_caparray {unit_w 5.76 unit_l 5.74 cs 15 dac 15 ci 23}}
} -result {}

# Schematic parameters

test params-7.1 {parameters of 5.75 um units with the first-cut counts} {
    set params [params_int1_caparray [sakit::caparray::plan $base_sizes]]
    list [dict keys $params] [dict get $params CS] [dict get $params CI] \
        [dict get $params CD\[14..0\]] [dict get $params PBD lab]
} {{CS CI {CD[14..0]} PBD} {w 5.75e-6 l 5.75e-6 m 15} {w 5.75e-6 l 5.75e-6 m 23} {name {CD[14..0]} w 5.75e-6 l 5.75e-6 m 1} {BD[14..0]}}

test params-7.2 {eight DAC units rename the unit vector and its pin} {
    set params [params_int1_caparray [sakit::caparray::plan {unit_w 5 unit_l 5 cs 8 dac 8 ci 12}]]
    list [dict get $params CD\[14..0\] name] [dict get $params PBD lab] [dict get $params CS m]
} {{CD[7..0]} {BD[7..0]} 8}

# Plan file

set first_cut {unit_w 6.1 unit_l 6.1 cs 15 dac 15 ci 23}
set first_text [sakit::caparray::format [sakit::caparray::plan $first_cut] build/size/int1.tcl]

proc round_trip {sizes} {
    set plan [sakit::caparray::plan $sizes]
    set path [makeFile [sakit::caparray::format $plan sizes.tcl] plan_[incr ::plan_count].tsv]
    set back [sakit::caparray::read plan $path]
    list [expr {$back eq $plan}] [sakit::caparray::sizes $back] \
        [expr {[sakit::caparray::describe $back] eq [sakit::caparray::describe $plan]}]
}

# The first-cut plan file with the line LINE replaced by LINES (none
# drops it), read back: line count and message, the path shown as PATH
proc garbled {line lines} {
    set text [split $::first_text \n]
    set index [lsearch -exact $text $line]
    if {$index < 0} {
        return "no line $line"
    }
    set path [makeFile [join [lreplace $text $index $index {*}$lines] \n] garbled_[incr ::plan_count].tsv]
    set message [sakit_error [list sakit::caparray::read plan $path]]
    list [llength [split $message \n]] [string map [list $path PATH] $message]
}

test file-10.1 {the first-cut plan reads back as it was planned} {
    round_trip $first_cut
} {1 {unit_w 6.1 unit_l 6.1 cs 15 dac 15 ci 23} 1}

test file-10.2 {a 7 x 7 plan with a filler triple reads back as it was planned} {
    round_trip {unit_w 5.95 unit_l 5.95 cs 12 dac 15 ci 17}
} {1 {unit_w 5.95 unit_l 5.95 cs 12 dac 15 ci 17} 1}

test file-10.3 {records of the first-cut plan file} {
    set lines [split $first_text \n]
    set kinds {}
    foreach line [lrange $lines 1 end] {
        dict incr kinds [lindex [split $line \t] 0]
    }
    list [lindex $lines 0] [lrange $lines 1 3] [lindex $lines 26] [lindex $lines 37] \
        [lrange $lines 40 41] [lindex $lines 51] [lindex $lines end] $kinds
} [list {# Written by sakit plan from build/size/int1.tcl; rerun it rather than edit} \
    [list "cell\tint1_caparray" "size\tunit_w\t6.1" "size\tunit_l\t6.1"] "value\tcolumns\t13" \
    "offset\tcs\t0.000000\t0.000000" [list "track\t1\tBI" "track\t2\tBS\tBI\tBD14"] \
    "unit\t0\t0\tring\tVSS" "unit\t6\t12\tring\tVSS" \
    {cell 1 size 5 rule 19 value 11 offset 3 track 11 unit 91}]

test file-10.4 {a missing plan file fails} {
    set path [file join [temporaryDirectory] no_plan.tsv]
    string map [list $path PATH] [sakit_error [list sakit::caparray::read plan $path]]
} {plan = PATH: cannot be read}

test file-10.5 {an unknown record fails} {
    garbled "cell\tint1_caparray" [list "cell\tint1_caparray" "layer\tm5\t1"]
} {1 {plan = PATH: line 3: unknown record layer}}

test file-10.6 {an unknown record name is cut short} {
    garbled "cell\tint1_caparray" [list "cell\tint1_caparray" "[string repeat x 200]\t1"]
} [list 1 "plan = PATH: line 3: unknown record [string repeat x 37]..."]

test file-10.7 {a repeated size fails} {
    garbled "size\tcs\t15" [list "size\tcs\t15" "size\tcs\t15"]
} {1 {plan = PATH: line 6: size cs is given twice}}

test file-10.8 {a unit record one field short fails} {
    garbled "unit\t0\t0\tring\tVSS" [list "unit\t0\t0\tring"]
} {1 {plan = PATH: line 52: unit record of 4 fields, not 5 (unit 0 0 ring)}}

test file-10.9 {a value record one field long fails} {
    garbled "value\tswaps\t0" [list "value\tswaps\t0\t1"]
} {1 {plan = PATH: line 32: value record of 4 fields, not 3 (value swaps 0 1)}}

test file-10.10 {a missing offset fails} {
    garbled "offset\tdac\t0.000000\t0.000000" {}
} {1 {plan = PATH: no offset dac record}}

test file-10.11 {a missing cell record fails} {
    garbled "cell\tint1_caparray" {}
} {1 {plan = PATH: no cell record}}

test file-10.12 {a missing rule fails} {
    garbled "rule\tpin_length\t1" {}
} {1 {plan = PATH: no rule pin_length record}}

test file-10.13 {a missing track fails} {
    garbled "track\t11\tBI" {}
} {1 {plan = PATH: no track 11 record}}

test file-10.14 {an integer with a leading zero fails} {
    garbled "value\tcolumns\t13" [list "value\tcolumns\t013"]
} {1 {plan = PATH: line 27: value columns = 013 is not a whole number in decimal}}

test file-10.15 {a hexadecimal count fails} {
    garbled "size\tcs\t15" [list "size\tcs\t0xf"]
} {1 {plan = PATH: line 5: size cs = 0xf is not a positive whole number in decimal}}

test file-10.16 {an integer in exponent form fails} {
    garbled "size\tdac\t15" [list "size\tdac\t1.5e1"]
} {1 {plan = PATH: line 6: size dac = 1.5e1 is not a positive whole number in decimal}}

test file-10.17 {a real in exponent form fails} {
    garbled "value\tpitch_x\t7.9" [list "value\tpitch_x\t79e-1"]
} {1 {plan = PATH: line 34: value pitch_x = 79e-1 is not a positive number in decimal}}

test file-10.18 {a unit row with a leading zero fails} {
    garbled "unit\t0\t0\tring\tVSS" [list "unit\t00\t0\tring\tVSS"]
} {1 {plan = PATH: line 52: unit row or column 00 is not a whole number in decimal}}

test file-10.19 {a zero count fails} {
    garbled "size\tci\t23" [list "size\tci\t0"]
} {1 {plan = PATH: line 7: size ci = 0 is not a positive whole number in decimal}}

test file-10.20 {a hole in the unit grid fails} {
    garbled "unit\t3\t4\tCs\tBS" {}
} {1 {plan = PATH: unit 3 4 is missing}}

test file-10.21 {a unit given twice fails} {
    garbled "unit\t3\t4\tCs\tBS" [list "unit\t3\t4\tCs\tBS" "unit\t3\t4\tCs\tBS"]
} {1 {plan = PATH: line 96: unit 3 4 is given twice}}

test file-10.22 {a unit outside the grid fails} {
    garbled "unit\t6\t12\tring\tVSS" [list "unit\t6\t12\tring\tVSS" "unit\t7\t0\tring\tVSS"]
} {1 {plan = PATH: line 143: unit 7 0 is outside the 13 x 7 grid}}

test file-10.23 {a Cs unit on the Ci net fails} {
    garbled "unit\t1\t3\tCs\tBS" [list "unit\t1\t3\tCs\tBI"]
} {1 {plan = PATH: line 68: unit 1 3 has net BI, which is not a net of group Cs}}

test file-10.24 {a DAC net with a leading zero fails} {
    garbled "unit\t4\t2\tDAC\tBD14" [list "unit\t4\t2\tDAC\tBD014"]
} {1 {plan = PATH: line 106: unit 4 2 has net BD014, which is not a net of group DAC}}

test file-10.25 {a DAC net past the DAC count fails} {
    garbled "unit\t4\t2\tDAC\tBD14" [list "unit\t4\t2\tDAC\tBD15"]
} {1 {plan = PATH: line 106: unit 4 2 has net BD15, past the 15 DAC units}}

test file-10.26 {a DAC net given twice fails} {
    garbled "unit\t4\t2\tDAC\tBD14" [list "unit\t4\t2\tDAC\tBD12"]
} {1 {plan = PATH: line 107: unit 4 3 has net BD12, which another unit has}}

test file-10.27 {an unknown group fails} {
    garbled "unit\t1\t3\tCs\tBS" [list "unit\t1\t3\tCx\tBS"]
} {1 {plan = PATH: line 68: unit 1 3 has group Cx, not one of Cs, DAC, Ci, filler, ring}}

test file-10.28 {a filler on the dummy ring fails} {
    garbled "unit\t0\t5\tring\tVSS" [list "unit\t0\t5\tfiller\tVSS"]
} {1 {plan = PATH: line 57: unit 0 5 of group filler is on the dummy ring}}

test file-10.29 {a Cs unit turned into Ci fails on the count} {
    garbled "unit\t1\t3\tCs\tBS" [list "unit\t1\t3\tCi\tBI"]
} {1 {plan = PATH: group Cs has 14 units, not the 15 sized}}

test file-10.30 {a track that misses its column's net fails} {
    garbled "track\t1\tBI" [list "track\t1\tBS"]
} {1 {plan = PATH: line 41: track 1 has nets BS, its units give BI}}

test file-10.31 {columns that do not match the core fail} {
    garbled "value\tcolumns\t13" [list "value\tcolumns\t14"]
} {1 {plan = PATH: value columns = 14, not core_columns 11 and the ring}}

test file-10.32 {carriage returns are read as line ends} {
    set path [makeFile [string map [list \n \r\n] $first_text] crlf.tsv]
    expr {[sakit::caparray::read plan $path] eq [sakit::caparray::plan $first_cut]}
} 1

test file-10.33 {a control character in a value fails in one line} {
    garbled "size\tcs\t15" [list "size\tcs\t1\x0b5"]
} {1 {plan = PATH: line 5: size cs = 1?5 is not a positive whole number in decimal}}

# Through the sakit command

test command-8.1 {the netlist follows the DAC count} -body {
    set out [scratch netlist]
    set sizes [file join $root tests cases int1_caparray_dac8.tcl]
    run_sakit plan --sizes $sizes --out $out int1_caparray
    lassign [run_sakit netlist --sizes $sizes --plan [file join $out plan] --out $out int1_caparray] code output
    set channel [open [file join $out spice int1_caparray.spice]]
    set text [read $channel]
    close $channel
    list $code [regexp -line {^\.subckt int1_caparray TOP BS BD7 BD6 BD5 BD4 BD3 BD2 BD1 BD0 BI VSS$} $text] \
        [llength [regexp -all -inline -line {^XCD\d+ TOP BD\d+ cap_cmim w=5e-6 l=5e-6 m=1$} $text]] \
        [regexp -line {^XCS TOP BS cap_cmim w=5e-6 l=5e-6 m=8$} $text] \
        [regexp -line {^XCI TOP BI cap_cmim w=5e-6 l=5e-6 m=12$} $text]
} -cleanup {
    file delete -force $out
} -result {0 1 8 1 1}

test command-8.2 {an off-grid unit fails in one line and leaves the build as it was} -body {
    set out [scratch offgrid]
    file mkdir [file join $out gds]
    set earlier [file join $out gds int1_caparray.gds]
    set channel [open $earlier w]
    puts -nonewline $channel earlier
    close $channel
    lassign [run_sakit layout --sizes [file join $root tests cases int1_caparray_offgrid.tcl] --out $out int1_caparray] code output
    set channel [open $earlier]
    set kept [read $channel]
    close $channel
    list $code $output $kept
} -cleanup {
    file delete -force $out
} -result {1 {sakit: int1_caparray.unit_w = 5.755: must be on the 10 nm grid} earlier}

# The plan refuses such counts
test command-8.4 {counts that cannot be centred fail in one line and leave the plan as it was} -body {
    set out [scratch offcentre]
    file mkdir [file join $out plan]
    set earlier [file join $out plan int1_caparray.tsv]
    set channel [open $earlier w]
    puts -nonewline $channel earlier
    close $channel
    lassign [run_sakit plan --sizes [file join $root tests cases int1_caparray_single.tcl] --out $out int1_caparray] code output
    set channel [open $earlier]
    set kept [read $channel]
    close $channel
    list $code $output $kept [glob -nocomplain -directory $out tmp]
} -cleanup {
    file delete -force $out
} -result {1 {sakit: int1_caparray = unit_w 5.95 unit_l 5.95 cs 1 dac 1 ci 1: dac centroid 7.7500 um, ci centroid 7.7500 um off the array centre} earlier {}}

# Those counts have no plan, so layout can only meet them with a plan
# made from other sizes
test command-8.5 {counts that cannot be centred fail before Magic starts and leave the layout as it was} -body {
    set out [scratch offcentre_layout]
    run_sakit plan --sizes [file join $root tests cases int1_first_cut.tcl] --out $out int1_caparray
    file mkdir [file join $out gds]
    set earlier [file join $out gds int1_caparray.gds]
    set channel [open $earlier w]
    puts -nonewline $channel earlier
    close $channel
    set sizes [file join $root tests cases int1_caparray_single.tcl]
    lassign [run_sakit layout --sizes $sizes --plan [file join $out plan] --out $out int1_caparray] code output
    set channel [open $earlier]
    set kept [read $channel]
    close $channel
    list $code [string map [list $out OUT $sizes SIZES] $output] $kept [glob -nocomplain -directory $out tmp]
} -cleanup {
    file delete -force $out
} -result {1 {sakit: plan = OUT/plan/int1_caparray.tsv: made with cs 15, but SIZES gives int1_caparray cs 1 (rerun sakit plan)} earlier {}}

test command-8.3 {a garbled count fails in one line} -body {
    set out [scratch garbled]
    run_sakit netlist --sizes [file join $root tests cases int1_caparray_garbled.tcl] --out $out int1_caparray
} -cleanup {
    file delete -force $out
} -result {1 {sakit: int1_caparray.cs = fifteen: not a number of kind int}}

# Requested list: Cs 12 to 20 and Ci 16 to 32, each with 15 DAC units of
# 5.95 um. Every group must be centred within 10 nm, keep its count, and
# every DAC unit must appear once. Fillers stay on the core boundary and
# DAC units off it.

proc centre_report {plan} {
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
    set names {}
    set misplaced 0
    set outside 0
    foreach cell [core_cells $plan] {
        lassign $cell i j code
        set boundary [expr {$i == 1 || $j == 1 || $i == $columns - 2 || $j == $rows - 2}]
        if {[string match D* $code]} {
            lappend names $code
            incr outside $boundary
        } elseif {$code eq "F" && !$boundary} {
            incr misplaced
        }
    }
    set units {}
    for {set n 0} {$n < [dict get $plan dac]} {incr n} {
        lappend units D$n
    }
    list [expr {[largest_offset $plan] < 0.01}] [count_codes $plan S] [count_codes $plan I] \
        [expr {[lsort -dictionary $names] eq $units}] \
        [expr {[count_codes $plan F] == [dict get $plan fillers]}] $misplaced $outside
}

for {set cs 12} {$cs <= 20} {incr cs} {
    for {set ci 16} {$ci <= 32} {incr ci} {
        test centre-9.cs$cs.ci$ci "Cs $cs, 15 DAC units and Ci $ci share one centroid" \
            -body "centre_report \[sakit::caparray::plan {unit_w 5.95 unit_l 5.95 cs $cs dac 15 ci $ci}\]" \
            -result [list 1 $cs $ci 1 1 0 0]
    }
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
