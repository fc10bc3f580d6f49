source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

proc rewritten {params} {
    set target [file join [temporaryDirectory] rewritten.sch]
    try {
        sakit::views::rewrite [file join $::cases rewrite.sch] $target $params
        set channel [open $target]
        set text [read $channel]
        close $channel
    } finally {
        file delete $target
    }
    return $text
}

test rewrite-1 {named instances get literal values, others keep theirs} -body {
    set text [rewritten {M1 {w 4.0u ng 2}}]
    list [regexp {name=M1\s+l=0.13u\s+w=4.0u\s+ng=2\s} $text] [regexp {name=M10 l=0.13u w=1.0u ng=1} $text]
} -result {1 1}

test rewrite-2 {a name that is a prefix of another is not confused with it} -body {
    set text [rewritten {M10 {w 9.0u}}]
    list [regexp {name=M1\s+l=0.13u\s+w=1.0u} $text] [regexp {name=M10 l=0.13u w=9.0u} $text]
} -result {1 1}

test rewrite-3 {a missing instance fails} -body {
    rewritten {M7 {w 1u}}
} -returnCodes error -match glob -result {*no instance named M7*}

test rewrite-4 {a missing attribute fails} -body {
    rewritten {M1 {nf 2}}
} -returnCodes error -match glob -result {*instance M1 has no nf*}

test params-1 {the pair's schematic takes the layout's total width} -body {
    set sizes [sakit::sizes::read [file join $cases int1_first_cut.tcl]]
    dict get [sakit::views::params $root int1_pair [dict get $sizes int1_pair]] MA
} -result {w 192.000u l 0.130u ng 48 m 1}

test netlist-1 {the pair's netlist carries the sizes as numbers} -body {
    set out [makeDirectory out_netlist]
    lassign [run_sakit netlist --sizes $cases/int1_first_cut.tcl --out $out int1_pair] code output
    set channel [open [file join $out spice int1_pair.spice]]
    set text [read $channel]
    close $channel
    list $code [regexp -line {^XMA DP INP TAIL BODY sg13_lv_pmos w=192.000u l=0.130u ng=48 m=1$} $text] \
        [regexp -line {^\.subckt int1_pair INP INN DP DN TAIL BODY VSS$} $text]
} -result {0 1 1}

test layout-1 {the pair is drawn into the given build folder} -body {
    set out [makeDirectory out_layout]
    lassign [run_sakit layout --sizes $cases/int1_first_cut.tcl --out $out int1_pair] code output
    list $code [file size [file join $out gds int1_pair.gds]]
} -match glob -result {0 [1-9]*}

cleanupTests
