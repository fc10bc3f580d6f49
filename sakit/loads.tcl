namespace eval sakit::loads {
    # nodes of each half: the P output's summing node is INN
    variable halves {p {OUTP INN} n {OUTN INP}}
}

# A system result as the later steps need it. Anything missing or of the
# wrong form fails naming the file and the part.
proc sakit::loads::read {path} {
    set result [sakit::readdict system $path "a system result"]
    foreach key {units capacitors table} {
        if {![dict exists $result $key]} {
            sakit::fail "system = $path: not a system result ($key is missing; rerun sakit system)"
        }
    }
    if {![dict exists $result capacitors int1] || ![dict exists $result table int1]} {
        sakit::fail "system = $path: not a system result (int1 is missing from its table)"
    }
    set configurations $::sakit::circuit::configurations
    dict for {name entry} [dict get $result capacitors int1] {
        if {[catch {dict size $entry}]} {
            sakit::fail "capacitors.int1.$name = [sakit::short $entry]: not a capacitor entry ($path)"
        }
        foreach key {farads kind node set phases} {
            if {![dict exists $entry $key]} {
                sakit::fail "capacitors.int1.$name.$key = (missing): every capacitor needs it ($path)"
            }
        }
        sakit::checkvalue capacitors.int1.$name.farads [dict get $entry farads] {real 0 1e-6}
        foreach {key allowed} {kind {mim fixed} node {feedback input output} set {ota around outside}} {
            sakit::checkvalue capacitors.int1.$name.$key [dict get $entry $key] [list word {*}$allowed]
        }
        foreach configuration [dict get $entry phases] {
            if {$configuration ni $configurations} {
                sakit::fail "capacitors.int1.$name.phases = $configuration: unknown configuration ([join $configurations {, }])"
            }
        }
        if {[dict exists $entry unit]} {
            set unit [dict get $entry unit]
            if {![dict exists $result units $unit side_um]} {
                sakit::fail "capacitors.int1.$name.unit = $unit: no such unit in $path"
            }
            sakit::checkvalue capacitors.int1.$name.count [dict get $entry count] {int 0 100000}
        }
    }
    foreach key {cl_min cl_over_beta_max} {
        if {![dict exists $result table int1 $key configuration]} {
            sakit::fail "table.int1.$key = (missing): not a system result ($path)"
        }
        set configuration [dict get $result table int1 $key configuration]
        if {$configuration ni $configurations} {
            sakit::fail "table.int1.$key.configuration = $configuration: unknown configuration ([join $configurations {, }])"
        }
    }
    return $result
}

# One capacitor on both halves. Unit arrays are cap_cmim devices, so the
# bench's capacitor corner moves them; the rest are plain capacitors.
proc sakit::loads::lines {name entry units} {
    variable halves
    set farads [dict get $entry farads]
    if {$farads == 0} {
        return {}
    }
    set lines {}
    dict for {side nodes} $halves {
        lassign $nodes output summing
        switch -- [dict get $entry node] {
            feedback {set pair [list $summing $output]}
            input {set pair [list $summing VCM]}
            output {set pair [list $output VCM]}
        }
        if {[dict exists $entry unit]} {
            set width [dict get $units [dict get $entry unit] side_um]
            lappend lines "XC${name}_$side [join $pair] cap_cmim w=${width}u l=${width}u m=[dict get $entry count]"
        } else {
            lappend lines "C${name}_$side [join $pair] [format %.10g $farads]"
        }
    }
    return $lines
}

proc sakit::loads::text {path result} {
    set capacitors [dict get $result capacitors int1]
    set units [dict get $result units]
    set lightest [dict get $result table int1 cl_min]
    set heaviest [dict get $result table int1 cl_over_beta_max]

    set lines [list "* Loads of int1 in each configuration, written by sakit loads from $path; rerun it rather than edit" \
        "* cap_cmim devices follow the bench's capacitor corner, the plain capacitors (wiring, estimates) do not" \
        [format "* lightest: %s (C_L,min %.4g pF at %s), heaviest: %s (C_L/beta %.4g pF at %s)" \
            [dict get $lightest configuration] [expr {[dict get $lightest cl_f] * 1e12}] [dict get $lightest corner] \
            [dict get $heaviest configuration] [expr {[dict get $heaviest cl_over_beta_f] * 1e12}] [dict get $heaviest corner]]]
    foreach configuration $::sakit::circuit::configurations {
        set outside {}
        set around {}
        dict for {name entry} $capacitors {
            if {$configuration ni [dict get $entry phases]} {
                continue
            }
            switch -- [dict get $entry set] {
                outside {
                    lappend outside {*}[sakit::loads::lines $name $entry $units]
                    lappend around {*}[sakit::loads::lines $name $entry $units]
                }
                around {
                    lappend around {*}[sakit::loads::lines $name $entry $units]
                }
            }
        }
        lappend lines "" "* $configuration, outside int1" ".subckt int1_loads_$configuration OUTP OUTN VCM" \
            {*}$outside ".ends int1_loads_$configuration"
        lappend lines "" "* $configuration, outside int1_ota" ".subckt int1_ota_loads_$configuration OUTP OUTN INP INN VCM" \
            {*}$around ".ends int1_ota_loads_$configuration"
    }
    foreach {alias row} [list lightest $lightest heaviest $heaviest] {
        set configuration [dict get $row configuration]
        lappend lines "" "* $alias: $configuration" \
            ".subckt int1_loads_$alias OUTP OUTN VCM" "X1 OUTP OUTN VCM int1_loads_$configuration" ".ends int1_loads_$alias" \
            ".subckt int1_ota_loads_$alias OUTP OUTN INP INN VCM" "X1 OUTP OUTN INP INN VCM int1_ota_loads_$configuration" \
            ".ends int1_ota_loads_$alias"
    }
    return "[join $lines \n]\n"
}

proc sakit::loads::run {settings} {
    set path [dict get $settings system]
    set result [sakit::loads::read $path]
    set text [sakit::loads::text $path $result]
    set out [dict get $settings out]
    set target [file join $out size int1_loads.spice]
    sakit::output::distinct [list system $path] [list out $target]
    set scratch [sakit::output::start $out loads {size}]
    sakit::system::write [file join $scratch int1_loads.spice] $text
    sakit::output::place [list [file join $scratch int1_loads.spice] $target]
    sakit::output::finish $scratch
    puts "sakit: wrote [file join $out size int1_loads.spice]"
}
