source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root sakit]
package require sakit

proc readfile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test help-2 {sakit help names the system commands} -body {
    lassign [run_sakit help] code output
    list $code [string match "*sakit system*" $output] [string match "*sakit loop*" $output]
} -result {0 1 1}

test peak-1 {the greatest SQNR wins wherever it stands} -body {
    list [sakit::system::peak {-3 -1.5 0} {80 70 60}] \
        [sakit::system::peak {-3 -1.5 0} {60 70 80}] \
        [sakit::system::peak {-3 -1.5 0} {60 80 70}]
} -result {{-3 80} {0 80} {-1.5 80}}

test peak-2 {of equal values the lower level wins} -body {
    sakit::system::peak {-3 -1.5 0} {70 80 80}
} -result {-1.5 80}

test peak-3 {a sweep with no values or a value short} -body {
    list [catch {sakit::system::peak {} {}} empty] $empty \
        [catch {sakit::system::peak {-3 -1.5} {70}} short] $short
} -result {1 {sweep = 0 levels, 0 values: cannot take a peak} 1 {sweep = 2 levels, 1 values: cannot take a peak}}

test levels-1 {41 levels from -60 dBFS to 0 dBFS in 1.5 dB steps} -body {
    set levels [sakit::system::levels]
    list [llength $levels] [lindex $levels 0] [lindex $levels 1] [lindex $levels end-1] [lindex $levels end]
} -result {41 -60.0 -58.5 -1.5 0.0}

test tone-1 {the tone sits on an odd bin near a fifth of the band} -body {
    list [sakit::system::tone 256] [sakit::system::tone 85] [sakit::system::tone 10]
} -result {51 17 3}

test loop-codes-1 {sakit loop writes the codes it took its SQNR from} -body {
    set codes [file join [makeDirectory loop_codes] codes.txt]
    lassign [run_sakit loop --level -6 --points 4096 --codes $codes] code output
    regexp {sqnr_db = (\S+)} $output -> printed
    set header {}
    set values {}
    foreach line [split [string trim [readfile $codes]] \n] {
        if {[string match "#*" $line]} {
            lappend header $line
        } else {
            lappend values $line
        }
    }
    set inrange [expr {[tcl::mathfunc::min {*}$values] >= 0 && [tcl::mathfunc::max {*}$values] <= 15}]
    list $code [llength $values] $inrange [expr {"# sqnr_db $printed" in $header}] \
        [string match "*osr 32, level -6 dBFS, points 4096, seed 1, tone bin 13*" [lindex $header 0]]
} -result {0 4096 1 1 1}

test loop-spectrum-1 {the input tone reads its own level in the spectrum, as STF = 1 gives} -body {
    set path [file join [makeDirectory loop_spectrum] spectrum.tsv]
    lassign [run_sakit loop --level -10.5 --points 4096 --spectrum $path] code output
    set row [lsearch -inline -regexp [split [readfile $path] \n] {^13\t}]
    lassign [split $row \t] bin frequency dbfs
    list $code [expr {abs($frequency - 13 * 40e6 / 4096) < 1}] [expr {abs($dbfs + 10.5) < 0.05}]
} -result {0 1 1}

test options-1 {bad loop and system options are one line naming them} -body {
    set results {}
    foreach {words expected} {
        {loop --points 10000} {points = 10000: not a power of two}
        {loop --points 512} {points = 512: out of range 1024 to*}
        {loop --seed 0} {seed = 0: out of range*}
        {loop --seed one} {seed = one: not a number*}
        {loop --level 0.5} {level = 0.5: out of range -120 to 0}
        {loop --level loud} {level = loud: not a number*}
        {loop --osr 1} {osr = 1: out of range 2 to*}
        {loop --points 1024 --osr 96} {points = 1024: only 5 in-band bins at OSR 96, 10 needed}
        {loop --points 1024 --osr 52} {points = 1024: only 9 in-band bins at OSR 52, 10 needed}
        {system --points 3000} {points = 3000: not a power of two}
        {system --points 1024} {points = 1024: only 5 in-band bins at OSR 96, 10 needed}
        {system --sizes x} {option = --sizes: unknown*}
        {system extra} {argument = extra: unexpected*}
        {loop --codes} {option --codes = (missing): needs a value}
    } {
        lassign [failing {*}$words] code lines output
        lappend results [list $code $lines [string match "sakit: $expected" $output]]
    }
    lsort -unique $results
} -result {{1 1 1}}

test loop-limits-1 {the edges that are allowed: 0 dBFS and exactly 10 in-band bins} -body {
    lassign [run_sakit loop --points 1024 --osr 51 --level 0] code output
    list $code [string match "sqnr_db = * (level 0 dBFS, osr 51, points 1024, seed 1, tone bin 3)" $output]
} -result {0 1}

test loop-codes-2 {codes that cannot be written fail with one line} -body {
    lassign [failing loop --points 1024 --codes [file join [temporaryDirectory] no_such_folder codes.txt]] code lines output
    list $code $lines [string match "*file = *codes.txt: cannot be written*" $output]
} -result {1 1 1}

test system-1 {a short sweep writes the result, the report and the table} -body {
    set out [makeDirectory system_short]
    lassign [run_sakit system --points 2048 --seed 3 --out $out] code output
    set result [readfile [file join $out system reference.tcl]]
    set rows [lsearch -all -inline -regexp [split [readfile [file join $out system reference_sqnr.tsv]] \n] {^-?[0-9]}]
    list $code [dict get $result sweep points] [dict get $result sweep seed] [dict get $result prototype osr] \
        [dict get $result coefficients a] [llength $rows] \
        [string match "*thesis prototype (section 3.3): 112 dB at -1.5 dBFS*not gated*" $output] \
        [file exists [file join $out tmp]] [glob -nocomplain -directory [file join $out tmp] *]
} -result {0 2048 3 96 {1.0 1.0} 41 1 1 {}}

cleanupTests
