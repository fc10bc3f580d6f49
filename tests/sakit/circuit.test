source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

proc circuit_error {path} {
    failing system --circuit $path --points 2048 --out [makeDirectory out_bad]
}

proc circuit_section {section value} {
    variant [file join $::root specs reference_circuit.tcl] [list $section] $value circuit
}

proc circuit_text {} {
    readfile [file join $::root specs reference_circuit.tcl]
}

test circuit-1 {the reference circuit reads cleanly} -body {
    set circuit [sakit::circuit::read [file join $root specs reference_circuit.tcl] 2]
    list [dict keys $circuit] [dict get $circuit int1 integrate] [dict get $circuit int2 integrate] \
        [dict get $circuit adder connected]
} -result {{clock units int1 int2 adder} phase2 phase1 {phase1 phase2}}

test circuit-2 {bad circuit files fail in one line naming the key and the value} -body {
    set results {}
    foreach {path expected} [list \
        [file join $cases no_such_circuit.tcl] {circuit = *no_such_circuit.tcl: cannot be read} \
        [makeFile "int1 \{" unbalanced.tcl] {circuit = *unbalanced.tcl: not a dict of circuit sections} \
        [circuit_with int3 integrate phase1] {int3 = integrate phase1: unknown section (a loop of order 2 has clock, units, int1, int2, adder)} \
        [circuit_section adder <missing>] {adder = (missing): the circuit file (*) needs a section for each of clock, units, int1, int2, adder} \
        [circuit_with int1 ota_cap_f 1e-12] {int1.ota_cap_f = 1e-12: unknown key} \
        [circuit_with int1 ota_in_f <missing>] {int1.ota_in_f = (missing): every key of int1 is needed (*)} \
        [circuit_with int1 gm_id 41] {int1.gm_id = 41: out of range 1 to 40} \
        [circuit_with int2 ota_in_f big] {int2.ota_in_f = big: not a number of kind real} \
        [circuit_with clock phase1_ns NaN] {clock.phase1_ns = NaN: not a number of kind real} \
        [circuit_with int1 integrate phase3] {int1.integrate = phase3: unknown configuration (integrators integrate in phase1 or phase2)} \
        [circuit_with adder connected {phase1 gap3}] {adder.connected = phase1 gap3: gap3 is an unknown configuration (phase1, gap1, phase2, gap2)} \
        [circuit_with adder connected {}] {adder.connected = : not a list of configurations} \
        [circuit_with int2 integrate phase2] {int2.integrate = phase2: integrators alternate, so int2 integrates in phase1} \
        [circuit_section int1 {a b c}] {int1 = a b c: not a dict} \
        [makeFile "[circuit_text]\nunits \{floor_side_um 2.0 grid_um 0.05\}" units_twice.tcl] {circuit = *units_twice.tcl: units is given twice} \
        [makeFile [string map {"gm_id 22" "gm_id 22\n    gm_id 20"} [circuit_text]] gmid_twice.tcl] {int1.gm_id = 20: given twice} \
    ] {
        lassign [circuit_error $path] code lines output
        lappend results [list $code $lines [string match "sakit: $expected" $output]]
        if {![string match "sakit: $expected" $output]} {
            lappend results $output
        }
    }
    lsort -unique $results
} -result {{1 1 1}}

test circuit-3 {the settling window may fill the shortest integrating phase and no more} -body {
    set spec [sakit::spec::read [file join $root specs reference.tcl]]
    set circuit [sakit::circuit::read [file join $root specs reference_circuit.tcl] 2]
    dict set spec settle_ns 11.5
    set fits [catch {sakit::circuit::window $spec $circuit}]
    dict set spec settle_ns 11.6
    list $fits [catch {sakit::circuit::window $spec $circuit} message] $message
} -result {0 1 {settle_ns = 11.6: longer than phase1 (11.5 ns), in which int2 integrates}}

test circuit-4 {a first-order loop takes no int2 section} -body {
    set path [circuit_section int2 <missing>]
    set circuit [sakit::circuit::read $path 1]
    list [dict keys $circuit] [catch {sakit::circuit::read [file join $root specs reference_circuit.tcl] 1} message] $message
} -result {{clock units int1 adder} 1 {int2 = integrate phase1 ci_units 2 cs_max 63...: unknown section (a loop of order 1 has clock, units, int1, adder)}}

test circuit-5 {a failed run leaves the earlier result as it was} -body {
    set out [makeDirectory kept]
    file mkdir [file join $out system]
    set earlier [makeFile "earlier result" reference.tcl [file join $out system]]
    lassign [failing system --circuit [circuit_with int1 gm_id 0] --points 2048 --out $out] code lines output
    list $code $lines [readfile $earlier] [glob -nocomplain -tails -directory [file join $out system] *]
} -result {1 1 {earlier result
} reference.tcl}

cleanupTests
