namespace eval sakit::sizes {
    # key {kind least greatest} for every size a cell takes
    variable schema {
        int1_pair {
            finger_w      {real 2.0 20.0}
            l             {real 0.13 10.0}
            fingers       {int 8 400}
            dummy_fingers {int 1 8}
        }
        int1_caparray {
            unit_w {real 2.0 30.0}
            unit_l {real 2.0 30.0}
            cs     {int 1 64}
            dac    {int 1 64}
            ci     {int 1 128}
        }
    }
}

# Sizes are a dict of cells, each a dict of sizes.
proc sakit::sizes::read {path} {
    set sizes [sakit::readdict sizes $path "a dict of cells"]
    if {[dict size $sizes] == 0} {
        sakit::fail "sizes = $path: names no cell (cells: [join [sakit::sizes::known] {, }])"
    }
    sakit::sizes::check $sizes
    return $sizes
}

proc sakit::sizes::known {} {
    variable schema
    return [dict keys $schema]
}

proc sakit::sizes::check {sizes} {
    variable schema
    dict for {cell values} $sizes {
        if {![dict exists $schema $cell]} {
            sakit::fail "cell = $cell: unknown (cells: [join [sakit::sizes::known] {, }])"
        }
        if {[catch {dict size $values}]} {
            sakit::fail "$cell = $values: not a dict of sizes"
        }
        set twice [sakit::repeated $values]
        if {$twice ne ""} {
            sakit::fail "$cell.$twice = [dict get $values $twice]: given twice"
        }
        sakit::checkkeys $cell. $values [dict get $schema $cell] "every size of $cell is needed"
        sakit::sizes::rules $cell $values
    }
}

# Rules between sizes that the range check cannot see
proc sakit::sizes::rules {cell values} {
    switch -- $cell {
        int1_pair {
            # ABBA in two rows puts each side in four equal units with a
            # source at both ends, so every unit needs an even finger count.
            set fingers [dict get $values fingers]
            if {$fingers % 8 != 0} {
                sakit::fail "int1_pair.fingers = $fingers: must be a multiple of 8 (four units of even fingers)"
            }
            # Finger widths off the 10 nm grid lose their contacts.
            set width [dict get $values finger_w]
            if {abs(round($width * 100) - $width * 100) > 1e-6} {
                sakit::fail "int1_pair.finger_w = $width: must be on the 10 nm grid"
            }
        }
        int1_caparray {
            # Units are drawn about their centres, so each side must be on
            # the 10 nm grid to keep both edges on the 5 nm grid.
            foreach key {unit_w unit_l} {
                set value [dict get $values $key]
                if {abs(round($value * 100) - $value * 100) > 1e-6} {
                    sakit::fail "int1_caparray.$key = $value: must be on the 10 nm grid"
                }
            }
        }
    }
}

proc sakit::sizes::cells {sizes wanted} {
    if {[llength $wanted] == 0} {
        return [dict keys $sizes]
    }
    foreach cell $wanted {
        if {![dict exists $sizes $cell]} {
            sakit::fail "cell = $cell: not in the sizes file"
        }
    }
    return $wanted
}
