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
    # cells given as a list of devices, which are not drawn yet
    variable listed {int1_ota}
    variable device_schema {
        type      {word nmos pmos}
        l_um      {real 0.13 10.0}
        w_um      {real 0.15 100000}
        finger_um {real 0.15 10.0}
        fingers   {int 1 100000}
        m         {int 1 1000}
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
    variable listed
    return [concat [dict keys $schema] $listed]
}

proc sakit::sizes::check {sizes} {
    variable schema
    variable listed
    dict for {cell values} $sizes {
        if {$cell in $listed} {
            sakit::sizes::devices $cell $values
            continue
        }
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

# Every device of a listed cell needs its drawn sizes; other keys are notes
proc sakit::sizes::devices {cell values} {
    variable device_schema
    if {[catch {dict size $values}] || ![dict exists $values devices] || [catch {dict size [dict get $values devices]}]} {
        sakit::fail "$cell = [sakit::short $values]: not a dict with a dict of devices"
    }
    dict for {name device} [dict get $values devices] {
        if {[catch {dict size $device}]} {
            sakit::fail "$cell.devices.$name = [sakit::short $device]: not a dict of sizes"
        }
        dict for {key rule} $device_schema {
            if {![dict exists $device $key]} {
                sakit::fail "$cell.devices.$name.$key = (missing): every device needs it"
            }
            sakit::checkvalue $cell.devices.$name.$key [dict get $device $key] $rule
        }
    }
}

# The drawn cells of the sizes file, or the ones asked for
proc sakit::sizes::cells {sizes wanted} {
    variable schema
    if {[llength $wanted] == 0} {
        return [lmap cell [dict keys $sizes] {expr {[dict exists $schema $cell] ? $cell : [continue]}}]
    }
    foreach cell $wanted {
        if {![dict exists $sizes $cell]} {
            sakit::fail "cell = $cell: not in the sizes file"
        }
        if {![dict exists $schema $cell]} {
            sakit::fail "cell = $cell: not drawn yet (drawn: [join [dict keys $schema] {, }])"
        }
    }
    return $wanted
}
