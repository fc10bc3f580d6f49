source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set small [file join $cases system_small.tcl]

# Lines of one subcircuit of a loads file, without its .subckt and .ends
proc body {text name} {
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        if {[string match ".subckt $name *" $line]} {
            set inside 1
        } elseif {$inside && [string match ".ends*" $line]} {
            return $lines
        } elseif {$inside} {
            lappend lines $line
        }
    }
    error "no subcircuit $name"
}

proc system_with {keys value} {
    variant $::small $keys $value system
}

set out [makeDirectory small]
lassign [run_sakit loads --system $small --out $out] code output
set written [readfile [file join $out size int1_loads.spice]]

test loads-1 {sakit loads writes every configuration's two sets and the two wrappers} -body {
    list $code [string match "sakit: wrote *int1_loads.spice" $output] \
        [regexp -all -line {^\.subckt int1_loads_(phase1|gap1|phase2|gap2) OUTP OUTN VCM$} $written] \
        [regexp -all -line {^\.subckt int1_ota_loads_(phase1|gap1|phase2|gap2) OUTP OUTN INP INN VCM$} $written] \
        [body $written int1_loads_lightest] [body $written int1_ota_loads_heaviest]
} -result {0 1 4 4 {{X1 OUTP OUTN VCM int1_loads_gap1}} {{X1 OUTP OUTN INP INN VCM int1_ota_loads_phase2}}}

test loads-2 {outside int1: only the outside capacitors that the configuration connects} -body {
    list [body $written int1_loads_phase2] [body $written int1_loads_gap1] [body $written int1_loads_phase1]
} -result {{{XCload_p OUTP VCM cap_cmim w=3.0u l=3.0u m=10} {XCload_n OUTN VCM cap_cmim w=3.0u l=3.0u m=10}} {} {}}

test loads-3 {outside int1_ota: Ci across each half, Cs on the summing node, no capacitor of the OTA} -body {
    body $written int1_ota_loads_phase2
} -result {{XCci_p INN OUTP cap_cmim w=5.0u l=5.0u m=20} {XCci_n INP OUTN cap_cmim w=5.0u l=5.0u m=20} {XCcs_p INN VCM cap_cmim w=5.0u l=5.0u m=15} {XCcs_n INP VCM cap_cmim w=5.0u l=5.0u m=15} {Cwiring_out_p OUTP VCM 5e-14} {Cwiring_out_n OUTN VCM 5e-14} {XCload_p OUTP VCM cap_cmim w=3.0u l=3.0u m=10} {XCload_n OUTN VCM cap_cmim w=3.0u l=3.0u m=10}}

test loads-4 {no compensation or other OTA capacitor in any set, and nothing of int1 outside it} -body {
    list [regexp -all {comp|ota_in} $written] [regexp -all -line {^XC(ci|cs)_} [join [lmap name {phase1 gap1 phase2 gap2} {join [body $written int1_loads_$name] \n}] \n]]
} -result {0 0}

test loads-5 {bad system results fail in one line naming the part} -body {
    set results {}
    foreach {path expected} [list \
        [file join $cases no_such_system.tcl] {system = *no_such_system.tcl: cannot be read} \
        [makeFile "units \{" unbalanced.tcl] {system = *unbalanced.tcl: not a system result} \
        [system_with capacitors <missing>] {system = *: not a system result (capacitors is missing; rerun sakit system)} \
        [system_with {table int1} <missing>] {system = *: not a system result (int1 is missing from its table)} \
        [system_with {capacitors int1 load phases} phase3] {capacitors.int1.load.phases = phase3: unknown configuration (phase1, gap1, phase2, gap2)} \
        [system_with {table int1 cl_min configuration} phase9] {table.int1.cl_min.configuration = phase9: unknown configuration (phase1, gap1, phase2, gap2)} \
        [system_with {table int1 cl_over_beta_max} <missing>] {table.int1.cl_over_beta_max = (missing): not a system result (*)} \
        [system_with {capacitors int1 load kind} metal] {capacitors.int1.load.kind = metal: Sakit realises mim, fixed only} \
        [system_with {capacitors int1 load farads} big] {capacitors.int1.load.farads = big: not a number of kind real} \
        [system_with {capacitors int1 load node} <missing>] {capacitors.int1.load.node = (missing): every capacitor needs it (*)} \
        [system_with {capacitors int1 load unit} tiny] {capacitors.int1.load.unit = tiny: no such unit in *} \
        [system_with {capacitors int1 load} {farads}] {capacitors.int1.load = farads: not a capacitor entry (*)} \
    ] {
        lassign [failing loads --system $path --out [makeDirectory bad]] code lines output
        set matched [string match "sakit: $expected" $output]
        lappend results [list $code $lines $matched]
        if {!$matched} {
            lappend results $output
        }
    }
    lsort -unique $results
} -result {{1 1 1}}

test loads-6 {a failed run leaves the earlier loads file as it was} -body {
    set before [readfile [file join $out size int1_loads.spice]]
    lassign [failing loads --system [system_with capacitors <missing>] --out $out] code lines output
    list $code [expr {[readfile [file join $out size int1_loads.spice]] eq $before}] \
        [glob -nocomplain -directory [file join $out tmp] *]
} -result {1 1 {}}

cleanupTests
