namespace eval sakit::table {
    variable columns {l_um vds_v vgs_v id_per_um gm_id gm_gds ft_hz vdsat_v vdsat_eff_v cgg_per_um cdd_per_um gm_per_um gds_per_um sid_per_um}
    variable sweepkeys {device corner process temp vdd width_um fingers}
    # columns that rise with the gate voltage above the peak of gm/ID, and gm/ID, which falls
    variable monotonic {gm_id falling vgs_v rising id_per_um rising}
}

# Device tables

# A table is read whole and checked before any lookup: every curve of one
# length and drain voltage must hold the same gate-voltage grid.
proc sakit::table::read {path} {
    variable columns
    variable sweepkeys
    set text [sakit::readtext table $path " (run sakit gmid)"]

    set sweep ""
    set header ""
    set curves [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[regexp {^# sweep (.*)$} $line -> words]} {
                if {[catch {dict size $words}] || $sweep ne ""} {
                    sakit::fail "table = $path: line $number is not one sweep line of key-value words"
                }
                set sweep $words
            }
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            if {$fields ne $columns} {
                sakit::fail "table = $path: line $number has columns '[join $fields { }]', not '[join $columns { }]'"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            sakit::fail "table = $path: line $number has [llength $fields] fields, not [llength $columns]"
        }
        foreach field $fields {
            if {![sakit::isreal $field]} {
                sakit::fail "table = $path: line $number holds '$field', not a number"
            }
        }
        lassign $fields l vds
        dict lappend curves [list $l $vds] $fields
    }
    if {$sweep eq ""} {
        sakit::fail "table = $path: no sweep line"
    }
    foreach key $sweepkeys {
        if {![dict exists $sweep $key]} {
            sakit::fail "table = $path: sweep line has no $key"
        }
    }
    if {[dict size $curves] == 0} {
        sakit::fail "table = $path: no rows"
    }

    set lengths [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 0}]]
    set drains [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 1}]]
    set grid ""
    foreach l $lengths {
        foreach vds $drains {
            if {![dict exists $curves [list $l $vds]]} {
                sakit::fail "table = $path: no curve at l = $l um, vds = $vds V"
            }
            set rows [dict get $curves [list $l $vds]]
            set gates [lmap row $rows {lindex $row 2}]
            if {$grid eq ""} {
                set grid $gates
            } elseif {$gates ne $grid} {
                sakit::fail "table = $path: the curve at l = $l um, vds = $vds V has another gate-voltage grid"
            }
            for {set index 1} {$index < [llength $gates]} {incr index} {
                if {!([lindex $gates $index] > [lindex $gates [expr {$index - 1}]])} {
                    sakit::fail "table = $path: the curve at l = $l um, vds = $vds V is not sorted by vgs_v"
                }
            }
        }
    }
    return [dict create path $path sweep $sweep device [dict get $sweep device] \
        corner [dict get $sweep corner] lengths $lengths drains $drains curves $curves]
}

# CORNER-DEVICE.tsv in the folder of the tables (build/gmid)
proc sakit::table::load {folder corner device} {
    sakit::table::read [file join $folder $corner-$device.tsv]
}

proc sakit::table::column {quantity} {
    variable columns
    set index [lsearch -exact $columns $quantity]
    if {$index < 0} {
        sakit::fail "quantity = $quantity: not a table column ([join $columns {, }])"
    }
    return $index
}

proc sakit::table::where {table} {
    return "the [dict get $table device] table at [dict get $table corner]"
}

proc sakit::table::length {table l} {
    foreach length [dict get $table lengths] {
        if {abs($length - $l) <= 1e-9} {
            return $length
        }
    }
    sakit::fail "l = $l: not a length of [sakit::table::where $table] ([join [dict get $table lengths] {, }] um)"
}

# Quantity at KEY = VALUE along one curve, on its strong-inversion side
# (from the peak of gm/ID upwards), by linear interpolation between rows
proc sakit::table::oncurve {table rows key value quantity label} {
    variable monotonic
    set keyindex [sakit::table::column $key]
    set wanted [sakit::table::column $quantity]
    set gmindex [sakit::table::column gm_id]
    set peak 0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index $gmindex] > [lindex $rows $peak $gmindex]} {
            set peak $index
        }
    }
    set branch [lrange $rows $peak end]
    set first [lindex $branch 0 $keyindex]
    set last [lindex $branch end $keyindex]
    set low [expr {min($first, $last)}]
    set high [expr {max($first, $last)}]
    for {set index 1} {$index < [llength $branch]} {incr index} {
        set below [lindex $branch [expr {$index - 1}]]
        set above [lindex $branch $index]
        set a [lindex $below $keyindex]
        set b [lindex $above $keyindex]
        if {($value - $a) * ($value - $b) <= 0 && $a != $b} {
            set share [expr {($value - $a) / double($b - $a)}]
            set qa [lindex $below $wanted]
            set qb [lindex $above $wanted]
            return [expr {$qa + $share * ($qb - $qa)}]
        }
    }
    if {[llength $branch] == 1 && $value == $first} {
        return [lindex $branch 0 $wanted]
    }
    sakit::fail "$key = $value: outside [sakit::table::where $table] at $label ([format %.4g $low] to [format %.4g $high] above the peak of gm/ID)"
}

# Quantity at KEY = VALUE, at a length of the table and a drain voltage
# between two of its drain voltages (linear in vds)
proc sakit::table::along {table l vds key value quantity} {
    variable monotonic
    if {![dict exists $monotonic $key]} {
        sakit::fail "key = $key: the tables are looked up by [join [dict keys $monotonic] {, }] only"
    }
    set length [sakit::table::length $table $l]
    set drains [dict get $table drains]
    set curves [dict get $table curves]
    set label "l = $length um, vds = $vds V"
    foreach drain $drains {
        if {abs($drain - $vds) <= 1e-9} {
            return [sakit::table::oncurve $table [dict get $curves [list $length $drain]] $key $value $quantity $label]
        }
    }
    for {set index 1} {$index < [llength $drains]} {incr index} {
        set lower [lindex $drains [expr {$index - 1}]]
        set upper [lindex $drains $index]
        if {$vds > $lower && $vds < $upper} {
            set qa [sakit::table::oncurve $table [dict get $curves [list $length $lower]] $key $value $quantity $label]
            set qb [sakit::table::oncurve $table [dict get $curves [list $length $upper]] $key $value $quantity $label]
            return [expr {$qa + ($vds - $lower) / ($upper - $lower) * ($qb - $qa)}]
        }
    }
    sakit::fail "vds = $vds: outside [sakit::table::where $table] ([lindex $drains 0] to [lindex $drains end] V)"
}

proc sakit::table::at {table l vds gmid quantity} {
    sakit::table::along $table $l $vds gm_id $gmid $quantity
}

# Worst corner of a quantity for a job: the corner with the least or the
# greatest value; the first corner wins a tie. tables maps corner to table.
proc sakit::table::worst {tables l vds gmid quantity sense} {
    if {$sense ni {least greatest}} {
        sakit::fail "sense = $sense: least or greatest"
    }
    if {[dict size $tables] == 0} {
        sakit::fail "tables = (none): no corner to choose from"
    }
    set best ""
    dict for {corner table} $tables {
        set value [sakit::table::at $table $l $vds $gmid $quantity]
        if {$best eq "" || ($sense eq "least" && $value < $held) || ($sense eq "greatest" && $value > $held)} {
            set best $corner
            set held $value
        }
    }
    return [list $best $held]
}

# Range of KEY on the strong-inversion side of the curves at a length,
# narrowed to what both neighbouring curves hold when vds lies between two
proc sakit::table::range {table l vds key} {
    set length [sakit::table::length $table $l]
    set keyindex [sakit::table::column $key]
    set gmindex [sakit::table::column gm_id]
    set drains [dict get $table drains]
    set used {}
    foreach drain $drains {
        if {abs($drain - $vds) <= 1e-9} {
            set used [list $drain]
        }
    }
    if {$used eq ""} {
        for {set index 1} {$index < [llength $drains]} {incr index} {
            if {$vds > [lindex $drains [expr {$index - 1}]] && $vds < [lindex $drains $index]} {
                set used [lrange $drains [expr {$index - 1}] $index]
            }
        }
    }
    if {$used eq ""} {
        sakit::fail "vds = $vds: outside [sakit::table::where $table] ([lindex $drains 0] to [lindex $drains end] V)"
    }
    set low -Inf
    set high Inf
    foreach drain $used {
        set rows [dict get $table curves [list $length $drain]]
        set peak 0
        for {set index 1} {$index < [llength $rows]} {incr index} {
            if {[lindex $rows $index $gmindex] > [lindex $rows $peak $gmindex]} {
                set peak $index
            }
        }
        set first [lindex $rows $peak $keyindex]
        set last [lindex $rows end $keyindex]
        set low [expr {max($low, min($first, $last))}]
        set high [expr {min($high, max($first, $last))}]
    }
    return [list $low $high]
}
